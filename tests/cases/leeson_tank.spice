* Leeson calibration tank
.param boltzmann=1.380649e-23 kelvin=300.15
.param rtank=241.2 gm=12.5m vsat=0.1
* The noise power is 10^4 times the tank resistor's 4kT/R, so that 2,000 cycles show it.
* The test takes the 40 dB back off, since the phase noise is linear in it.
.param scale=1e4 hold=10p
.param rms={sqrt(scale * 4 * boltzmann * kelvin / rtank / (2 * hold))}

* noiseless copy for the delivered power
L1 a 0 2n
C1 a 0 2.2p
R1 a 0 {rtank}
V1 a ga 0
B1 ga 0 I=-gm*vsat*tanh(v(ga)/vsat)

* noisy copy for the phase noise
L2 b 0 2n
C2 b 0 2.2p
R2 b 0 {rtank}
B2 b 0 I=-gm*vsat*tanh(v(b)/vsat)
* The noise is trrandom, not trnoise, because setseed fixes the former's sequence and, in
* ngspice 45, not the latter's. Its held samples have the one-sided density 2 rms^2 hold.
I2 0 b dc 0 trrandom(2 {hold} 0 {rms} 0)

.ic v(a)=0.37 v(b)=0.37
.temp 27
* Interpolate the output onto the 10 ps grid, which keeps the data file to 83,001 rows.
.options interp

.control
setseed 7
tran 10p 860n 30n 10p uic
wrdata tank.txt v(a) i(v1) v(b)
.endc
.end
