channel pulse response for the channel test
.include ../../benches/parts/bench_channel.sp

* 1 V differential pulse, 125 ps at half height, 15 ps 10-90 % edges
vsp sp 0 pwl(0 0 100p 0 118.75p 0.5 225p 0.5 243.75p 0)
vsn sn 0 pwl(0 0 100p 0 118.75p -0.5 225p -0.5 243.75p 0)
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 bench_channel
rlp outp 0 50
rln outn 0 50

.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
let vout = v(outp) - v(outn)
linearize vout
wrdata channel_tran.txt vout
.endc
.end
