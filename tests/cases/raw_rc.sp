* RC step and AC response

* Drive a 1 us RC from a 1 V step
vin in 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n

* Run the step and the AC sweep
.tran 10n 10u 0 10n
.ac dec 20 1k 10meg
.end
