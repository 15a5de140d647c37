channel and trace transfer for the channel test
.include ../../benches/parts/bench_channel.sp

* channel between 100 ohm differential source and load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
xchannel inp inn outp outn 0 bench_channel
rlp outp 0 50
rln outn 0 50

* one trace between 50 ohm source and load
vst st 0 dc 0 ac 1
rst st tin 50
xtrace tin tout 0 bench_trace
rlt tout 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 20000 5meg 100g
let channel_re = real(v(outp) - v(outn))
let channel_im = imag(v(outp) - v(outn))
let trace_re = real(v(tout))
let trace_im = imag(v(tout))
wrdata channel_ac.txt channel_re channel_im trace_re trace_im
.endc
.end
