.subckt bench_supply avdd vss
.param receiver_current=12m logic_current=80m board_resistance=2m package_resistance=40m

* regulator
* raised by the mean drop of receiver and logic current (2.2 mV), so avdd averages vdd
vsupply source vss {vdd + (board_resistance + package_resistance)*(receiver_current + logic_current/2)}

* board plane and decoupling
rboard source plane {board_resistance}
lboard plane board 1n $ planes and vias from the regulator
cboard board cboardx 10u $ ceramic beside the package
resrboard cboardx vss 5m

* package, balls to planes to bumps
lball board package 0.2n $ supply balls in parallel
cpackage package cpackagex 200p $ package plane pair
resrpackage cpackagex vss 0.1
lpackage package bump 0.5n $ planes and bumps of the receiver supply
rpackage bump die {package_resistance}

* on-die decoupling
* 0.2 ohm of series resistance damps the 110 MHz package resonance to a peak of about 1 ohm
cdie die cdiex 3n $ with the logic load sets 40 mVpp at 250 MHz
resrdie cdiex vss 0.2

* logic load, 0 to 80 mA square at 250 MHz, 80 ps edges
* the drive starts at its mean a quarter period into a high phase, so the package settles at once
* a pwl with repeat stalls ngspice near its repeat point, so a pulse and a one-off step are summed
vlogic drive start pulse(1 0 1n 100p 100p 1.9n 4n)
vstart start vss pwl(0 -0.5 50p 0)
glogic die vss drive vss {logic_current}

* receiver current meter, positive into the receiver
vmeter die avdd 0
.ends
