* PAM4 comparison pattern

.subckt compare_pattern d_m db_m d_l db_l

* outer positive level, the outer negative one from 10 ns, then 2 periods of a de Bruijn sequence of order 3 from 25 ns
vd_m source_d_m 0 pwl(0 {vdd} 9975p {vdd} 10025p 0 27975p 0 28025p {vdd} 28475p {vdd}
+ 28525p 0 29475p 0 29525p {vdd} 29975p {vdd} 30025p 0 32475p 0
+ 32525p {vdd} 32975p {vdd} 33025p 0 33975p 0 34025p {vdd} 34475p {vdd}
+ 34525p 0 34975p 0 35025p {vdd} 35475p {vdd} 35525p 0 36475p 0
+ 36525p {vdd} 37475p {vdd} 37525p 0 37975p 0 38025p {vdd} 38975p {vdd}
+ 39025p 0 39475p 0 39525p {vdd} 39975p {vdd} 40025p 0 40975p 0
+ 41025p {vdd} 41975p {vdd} 42025p 0 42475p 0 42525p {vdd} 43475p {vdd}
+ 43525p 0 44975p 0 45025p {vdd} 45475p {vdd} 45525p 0 46475p 0
+ 46525p {vdd} 46975p {vdd} 47025p 0 47475p 0 47525p {vdd} 48475p {vdd}
+ 48525p 0 48975p 0 49025p {vdd} 49975p {vdd} 50025p 0 50475p 0
+ 50525p {vdd} 51475p {vdd} 51525p 0 51975p 0 52025p {vdd} 56975p {vdd}
+ 57025p 0 59975p 0 60025p {vdd} 60475p {vdd} 60525p 0 61475p 0
+ 61525p {vdd} 61975p {vdd} 62025p 0 64475p 0 64525p {vdd} 64975p {vdd}
+ 65025p 0 65975p 0 66025p {vdd} 66475p {vdd} 66525p 0 66975p 0
+ 67025p {vdd} 67475p {vdd} 67525p 0 68475p 0 68525p {vdd} 69475p {vdd}
+ 69525p 0 69975p 0 70025p {vdd} 70975p {vdd} 71025p 0 71475p 0
+ 71525p {vdd} 71975p {vdd} 72025p 0 72975p 0 73025p {vdd} 73975p {vdd}
+ 74025p 0 74475p 0 74525p {vdd} 75475p {vdd} 75525p 0 76975p 0
+ 77025p {vdd} 77475p {vdd} 77525p 0 78475p 0 78525p {vdd} 78975p {vdd}
+ 79025p 0 79475p 0 79525p {vdd} 80475p {vdd} 80525p 0 80975p 0
+ 81025p {vdd} 81975p {vdd} 82025p 0 82475p 0 82525p {vdd} 83475p {vdd}
+ 83525p 0 83975p 0 84025p {vdd})
vdb_m source_db_m 0 pwl(0 0 9975p 0 10025p {vdd} 27975p {vdd} 28025p 0 28475p 0
+ 28525p {vdd} 29475p {vdd} 29525p 0 29975p 0 30025p {vdd} 32475p {vdd}
+ 32525p 0 32975p 0 33025p {vdd} 33975p {vdd} 34025p 0 34475p 0
+ 34525p {vdd} 34975p {vdd} 35025p 0 35475p 0 35525p {vdd} 36475p {vdd}
+ 36525p 0 37475p 0 37525p {vdd} 37975p {vdd} 38025p 0 38975p 0
+ 39025p {vdd} 39475p {vdd} 39525p 0 39975p 0 40025p {vdd} 40975p {vdd}
+ 41025p 0 41975p 0 42025p {vdd} 42475p {vdd} 42525p 0 43475p 0
+ 43525p {vdd} 44975p {vdd} 45025p 0 45475p 0 45525p {vdd} 46475p {vdd}
+ 46525p 0 46975p 0 47025p {vdd} 47475p {vdd} 47525p 0 48475p 0
+ 48525p {vdd} 48975p {vdd} 49025p 0 49975p 0 50025p {vdd} 50475p {vdd}
+ 50525p 0 51475p 0 51525p {vdd} 51975p {vdd} 52025p 0 56975p 0
+ 57025p {vdd} 59975p {vdd} 60025p 0 60475p 0 60525p {vdd} 61475p {vdd}
+ 61525p 0 61975p 0 62025p {vdd} 64475p {vdd} 64525p 0 64975p 0
+ 65025p {vdd} 65975p {vdd} 66025p 0 66475p 0 66525p {vdd} 66975p {vdd}
+ 67025p 0 67475p 0 67525p {vdd} 68475p {vdd} 68525p 0 69475p 0
+ 69525p {vdd} 69975p {vdd} 70025p 0 70975p 0 71025p {vdd} 71475p {vdd}
+ 71525p 0 71975p 0 72025p {vdd} 72975p {vdd} 73025p 0 73975p 0
+ 74025p {vdd} 74475p {vdd} 74525p 0 75475p 0 75525p {vdd} 76975p {vdd}
+ 77025p 0 77475p 0 77525p {vdd} 78475p {vdd} 78525p 0 78975p 0
+ 79025p {vdd} 79475p {vdd} 79525p 0 80475p 0 80525p {vdd} 80975p {vdd}
+ 81025p 0 81975p 0 82025p {vdd} 82475p {vdd} 82525p 0 83475p 0
+ 83525p {vdd} 83975p {vdd} 84025p 0)
vd_l source_d_l 0 pwl(0 {vdd} 9975p {vdd} 10025p 0 26475p 0 26525p {vdd} 26975p {vdd}
+ 27025p 0 29475p 0 29525p {vdd} 29975p {vdd} 30025p 0 30475p 0
+ 30525p {vdd} 31475p {vdd} 31525p 0 31975p 0 32025p {vdd} 32475p {vdd}
+ 32525p 0 33475p 0 33525p {vdd} 34475p {vdd} 34525p 0 35475p 0
+ 35525p {vdd} 35975p {vdd} 36025p 0 38475p 0 38525p {vdd} 38975p {vdd}
+ 39025p 0 39475p 0 39525p {vdd} 40475p {vdd} 40525p 0 40975p 0
+ 41025p {vdd} 41475p {vdd} 41525p 0 42475p 0 42525p {vdd} 44975p {vdd}
+ 45025p 0 45475p 0 45525p {vdd} 47475p {vdd} 47525p 0 48475p 0
+ 48525p {vdd} 48975p {vdd} 49025p 0 49475p 0 49525p {vdd} 50975p {vdd}
+ 51025p 0 51475p 0 51525p {vdd} 52975p {vdd} 53025p 0 54475p 0
+ 54525p {vdd} 54975p {vdd} 55025p 0 55475p 0 55525p {vdd} 56975p {vdd}
+ 57025p 0 58475p 0 58525p {vdd} 58975p {vdd} 59025p 0 61475p 0
+ 61525p {vdd} 61975p {vdd} 62025p 0 62475p 0 62525p {vdd} 63475p {vdd}
+ 63525p 0 63975p 0 64025p {vdd} 64475p {vdd} 64525p 0 65475p 0
+ 65525p {vdd} 66475p {vdd} 66525p 0 67475p 0 67525p {vdd} 67975p {vdd}
+ 68025p 0 70475p 0 70525p {vdd} 70975p {vdd} 71025p 0 71475p 0
+ 71525p {vdd} 72475p {vdd} 72525p 0 72975p 0 73025p {vdd} 73475p {vdd}
+ 73525p 0 74475p 0 74525p {vdd} 76975p {vdd} 77025p 0 77475p 0
+ 77525p {vdd} 79475p {vdd} 79525p 0 80475p 0 80525p {vdd} 80975p {vdd}
+ 81025p 0 81475p 0 81525p {vdd} 82975p {vdd} 83025p 0 83475p 0
+ 83525p {vdd} 84975p {vdd} 85025p 0 86475p 0 86525p {vdd} 86975p {vdd}
+ 87025p 0 87475p 0 87525p {vdd})
vdb_l source_db_l 0 pwl(0 0 9975p 0 10025p {vdd} 26475p {vdd} 26525p 0 26975p 0
+ 27025p {vdd} 29475p {vdd} 29525p 0 29975p 0 30025p {vdd} 30475p {vdd}
+ 30525p 0 31475p 0 31525p {vdd} 31975p {vdd} 32025p 0 32475p 0
+ 32525p {vdd} 33475p {vdd} 33525p 0 34475p 0 34525p {vdd} 35475p {vdd}
+ 35525p 0 35975p 0 36025p {vdd} 38475p {vdd} 38525p 0 38975p 0
+ 39025p {vdd} 39475p {vdd} 39525p 0 40475p 0 40525p {vdd} 40975p {vdd}
+ 41025p 0 41475p 0 41525p {vdd} 42475p {vdd} 42525p 0 44975p 0
+ 45025p {vdd} 45475p {vdd} 45525p 0 47475p 0 47525p {vdd} 48475p {vdd}
+ 48525p 0 48975p 0 49025p {vdd} 49475p {vdd} 49525p 0 50975p 0
+ 51025p {vdd} 51475p {vdd} 51525p 0 52975p 0 53025p {vdd} 54475p {vdd}
+ 54525p 0 54975p 0 55025p {vdd} 55475p {vdd} 55525p 0 56975p 0
+ 57025p {vdd} 58475p {vdd} 58525p 0 58975p 0 59025p {vdd} 61475p {vdd}
+ 61525p 0 61975p 0 62025p {vdd} 62475p {vdd} 62525p 0 63475p 0
+ 63525p {vdd} 63975p {vdd} 64025p 0 64475p 0 64525p {vdd} 65475p {vdd}
+ 65525p 0 66475p 0 66525p {vdd} 67475p {vdd} 67525p 0 67975p 0
+ 68025p {vdd} 70475p {vdd} 70525p 0 70975p 0 71025p {vdd} 71475p {vdd}
+ 71525p 0 72475p 0 72525p {vdd} 72975p {vdd} 73025p 0 73475p 0
+ 73525p {vdd} 74475p {vdd} 74525p 0 76975p 0 77025p {vdd} 77475p {vdd}
+ 77525p 0 79475p 0 79525p {vdd} 80475p {vdd} 80525p 0 80975p 0
+ 81025p {vdd} 81475p {vdd} 81525p 0 82975p 0 83025p {vdd} 83475p {vdd}
+ 83525p 0 84975p 0 85025p {vdd} 86475p {vdd} 86525p 0 86975p 0
+ 87025p {vdd} 87475p {vdd} 87525p 0)

* latch mux outputs
rd_m source_d_m d_m 50
rdb_m source_db_m db_m 50
rd_l source_d_l d_l 50
rdb_l source_db_l db_l 50

.ends compare_pattern
