Three-pole loop broken by a series source
* ==================================================================================================
* loop_three_pole.sp: writes loop_three_pole.txt, a case of meas.test
* ==================================================================================================
* Run in tests/cases with ngspice -b. The loop has 60 dB at DC and poles at 10 kHz, 20 MHz and
* 200 MHz, each stage inverting, so T = -v(n)/v(s) is positive at DC.

VINJ s n dc 0 ac 1
G1 x1 0 s 0 1m
R1 x1 0 100k
C1 x1 0 159.15494309189535p
G2 x2 0 x1 0 1m
R2 x2 0 10k
C2 x2 0 0.7957747154594767p
G3 n 0 x2 0 1m
R3 n 0 1k
C3 n 0 0.7957747154594767p
.control
ac dec 40 1k 1g
let t = -v(n)/v(s)
wrdata loop_three_pole.txt real(t) imag(t)
.endc
.end
