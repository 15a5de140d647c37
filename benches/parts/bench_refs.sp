.subckt bench_refs vrefh vrefl vdeth vdetl ibias vss
* each reference is a board source of 20 ohm with 100 nF at the pin
* 20 ohm drops 0.5 mV under the 25 uA of a 6 k string, and 100 nF holds the pin at 2 GHz

* vrefh, ladder top
vvrefh srefh vss 0.525 $ i(vvrefh) is negative into the receiver
rvrefh srefh vrefh 20
cvrefh vrefh vss 100n

* vrefl, ladder bottom
vvrefl srefl vss 0.375 $ i(vvrefl) is negative into the receiver, so the ladder return reads positive
rvrefl srefl vrefl 20
cvrefl vrefl vss 100n

* vdeth, detector string top
vvdeth sdeth vss 0.398 $ i(vvdeth) is negative into the receiver
rvdeth sdeth vdeth 20
cvdeth vdeth vss 100n

* vdetl, detector string bottom
vvdetl sdetl vss 0.270 $ i(vvdetl) is negative into the receiver, so the string return reads positive
rvdetl sdetl vdetl 20
cvdetl vdetl vss 100n

* bias current, 20 uA out of the ibias pin into the receiver
iibias vss sbias 20u
ribias sbias vss 10meg $ output resistance of a board current source, 0.2 % at 0.4 V
vmibias sbias ibias 0 $ i(vmibias) is positive into the receiver
.ends
