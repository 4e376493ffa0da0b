* Flex channel model

.subckt flex_channel near_p near_n far_p far_n

* Flex, 30 cells of 5 mm
Xcell1 near_p near_n p1 n1 flex_cell
Xcell2 p1 n1 p2 n2 flex_cell
Xcell3 p2 n2 p3 n3 flex_cell
Xcell4 p3 n3 p4 n4 flex_cell
Xcell5 p4 n4 p5 n5 flex_cell
Xcell6 p5 n5 p6 n6 flex_cell
Xcell7 p6 n6 p7 n7 flex_cell
Xcell8 p7 n7 p8 n8 flex_cell
Xcell9 p8 n8 p9 n9 flex_cell
Xcell10 p9 n9 p10 n10 flex_cell
Xcell11 p10 n10 p11 n11 flex_cell
Xcell12 p11 n11 p12 n12 flex_cell
Xcell13 p12 n12 p13 n13 flex_cell
Xcell14 p13 n13 p14 n14 flex_cell
Xcell15 p14 n14 p15 n15 flex_cell
Xcell16 p15 n15 p16 n16 flex_cell
Xcell17 p16 n16 p17 n17 flex_cell
Xcell18 p17 n17 p18 n18 flex_cell
Xcell19 p18 n18 p19 n19 flex_cell
Xcell20 p19 n19 p20 n20 flex_cell
Xcell21 p20 n20 p21 n21 flex_cell
Xcell22 p21 n21 p22 n22 flex_cell
Xcell23 p22 n22 p23 n23 flex_cell
Xcell24 p23 n23 p24 n24 flex_cell
Xcell25 p24 n24 p25 n25 flex_cell
Xcell26 p25 n25 p26 n26 flex_cell
Xcell27 p26 n26 p27 n27 flex_cell
Xcell28 p27 n27 p28 n28 flex_cell
Xcell29 p28 n28 p29 n29 flex_cell
Xcell30 p29 n29 line_p line_n flex_cell

* Board-to-board connector at the far board
Xconnector line_p line_n far_p far_n flex_connector

.ends flex_channel

* One 5 mm cell of the pair, four LC sections and one set of loss branches
* The loss is lumped once a cell to keep the element count down, which leaves
* a stopband near 16 GHz, so use the model below 10 GHz only.
.subckt flex_cell ap an bp bn

* Keep every .param expression in braces, because ngspice drops the terms
* after a spaced operator in a bare one.

* Geometry
.param length = {0.15}  $ 15 cm of flex
.param cells = {30}
.param dcell = {length/cells}  $ 5 mm, carries the loss branches
.param dx = {dcell/4}  $ 1.25 mm, 7.9 ps, a thirteenth of a wavelength at 10 GHz

* Modes of the pair
.param velocity = {2.998e8/sqrt(3.6)}  $ effective permittivity 3.6 of polyimide and adhesive, 6.33 ps/mm
.param twopi = {6.283185}
.param lodd = {50/velocity}  $ odd mode 50 ohm, 316 nH/m
.param leven = {55/velocity}  $ even mode 55 ohm of a loosely coupled pair, 348 nH/m
.param codd = {1/(velocity*50)}  $ 126.6 pF/m
.param ceven = {1/(velocity*55)}  $ 115.1 pF/m, 34.5 pF for the pair, 35.9 pF at 1 MHz with the dielectric branches and connector

* Conductor loss
.param rdc = {1.72e-8/(100e-6*17e-6)}  $ 100 um by 17 um copper, 10.1 ohm/m, 1.5 ohm a line
.param rskin = {162.3}  $ ohm/m at 1 GHz, set for 2.5 dB at 1 GHz, about 2 Rs/w of a 100 um trace with return and roughness
.param lint = {rskin/(twopi*1e9)}  $ internal inductance at 1 GHz, 25.8 nH/m
.param lself = {(leven + lodd)/2 - lint}  $ external inductance, so the odd mode is 50 ohm at 1 GHz
.param lmutual = {(leven - lodd)/2}  $ 15.8 nH/m, coupling 0.052
.param rs1 = {0.2439*rskin*dcell}  $ R-L pairs at 20 MHz, 270 MHz, 3.7 GHz and 50 GHz fit (1+j) rskin sqrt(f/1GHz)
.param rs2 = {0.5881*rskin*dcell}  $ within 9 % from 50 MHz to 20 GHz
.param rs3 = {2.1298*rskin*dcell}
.param rs4 = {12.1281*rskin*dcell}

* Dielectric loss
.param tand = {0.015}  $ polyimide with acrylic adhesive
.param gscale = {codd*tand*dcell}  $ sized on the odd mode, so the even mode sees 1.1 tand
.param cd1 = {1.7487*gscale}  $ R-C branches at 0.3, 3 and 30 GHz hold tand within 9 % from 0.2 to 20 GHz
.param cd2 = {1.383*gscale}
.param cd3 = {1.7786*gscale}
.param cdisp = {0.08257*cd1 + 0.9*cd2 + 0.99889*cd3}  $ branch capacitance at 1 GHz, taken from the ground capacitance
.param cground = {ceven*dx}
.param cmutual = {(codd - ceven)/2*dx}  $ 5.75 pF/m

* Half shunts at the cell ends
Cp0 ap 0 {cground/2}
Cn0 an 0 {cground/2}
Cm0 ap an {cmutual/2}
Cp4 bp 0 {cground/2}
Cn4 bn 0 {cground/2}
Cm4 bp bn {cmutual/2}

* Section 1
Lp1 ap p1 {lself*dx}
Ln1 an n1 {lself*dx}
K1 Lp1 Ln1 {lmutual/lself}
Cp1 p1 0 {cground}
Cn1 n1 0 {cground}
Cm1 p1 n1 {cmutual}

* Section 2 with the cell's conductor loss
Lp2 p1 sp0 {lself*dx}
Ln2 n1 sn0 {lself*dx}
K2 Lp2 Ln2 {lmutual/lself}
Rp0 sp0 sp1 {rdc*dcell}
Rn0 sn0 sn1 {rdc*dcell}
Rp1 sp1 sp2 {rs1}
Lsp1 sp1 sp2 {rs1/(twopi*20e6)}
Rn1 sn1 sn2 {rs1}
Lsn1 sn1 sn2 {rs1/(twopi*20e6)}
Rp2 sp2 sp3 {rs2}
Lsp2 sp2 sp3 {rs2/(twopi*270e6)}
Rn2 sn2 sn3 {rs2}
Lsn2 sn2 sn3 {rs2/(twopi*270e6)}
Rp3 sp3 sp4 {rs3}
Lsp3 sp3 sp4 {rs3/(twopi*3.7e9)}
Rn3 sn3 sn4 {rs3}
Lsn3 sn3 sn4 {rs3/(twopi*3.7e9)}
Rp4 sp4 p2 {rs4}
Lsp4 sp4 p2 {rs4/(twopi*50e9)}
Rn4 sn4 n2 {rs4}
Lsn4 sn4 n2 {rs4/(twopi*50e9)}

* Shunt with the cell's dielectric loss
Cp2 p2 0 {cground - cdisp}
Cn2 n2 0 {cground - cdisp}
Cm2 p2 n2 {cmutual}
Rdp1 p2 dp1 {1/(twopi*3e8*cd1)}
Cdp1 dp1 0 {cd1}
Rdn1 n2 dn1 {1/(twopi*3e8*cd1)}
Cdn1 dn1 0 {cd1}
Rdp2 p2 dp2 {1/(twopi*3e9*cd2)}
Cdp2 dp2 0 {cd2}
Rdn2 n2 dn2 {1/(twopi*3e9*cd2)}
Cdn2 dn2 0 {cd2}
Rdp3 p2 dp3 {1/(twopi*3e10*cd3)}
Cdp3 dp3 0 {cd3}
Rdn3 n2 dn3 {1/(twopi*3e10*cd3)}
Cdn3 dn3 0 {cd3}

* Section 3
Lp3 p2 p3 {lself*dx}
Ln3 n2 n3 {lself*dx}
K3 Lp3 Ln3 {lmutual/lself}
Cp3 p3 0 {cground}
Cn3 n3 0 {cground}
Cm3 p3 n3 {cmutual}

* Section 4
Lp4 p3 bp {lself*dx}
Ln4 n3 bn {lself*dx}
K4 Lp4 Ln4 {lmutual/lself}

.ends flex_cell

* Connector pins as one T section a line
.subckt flex_connector ap an bp bn
Rp ap p1 0.02  $ contact resistance
Rn an n1 0.02
Lp1 p1 pm 0.3e-9  $ half of 0.6 nH pin inductance
Ln1 n1 nm 0.3e-9
K1 Lp1 Ln1 0.1  $ neighbouring pins
Cp pm 0 0.2e-12  $ pin and pad to the board ground, odd mode 47 ohm over 11 ps
Cn nm 0 0.2e-12
Cpn pm nm 20e-15
Lp2 pm bp 0.3e-9
Ln2 nm bn 0.3e-9
K2 Lp2 Ln2 0.1
.ends flex_connector
