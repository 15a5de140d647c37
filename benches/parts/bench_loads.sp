* loads of the block benches, nominal devices at tt
* measured by benches/loads.sp (signoff sim signoff/rx.toml loads --corner tt) on the circuits of commit f8dabc4
.param load_ctle_output=116.8f $ ctle output node, own capacitance a side, .ac at 4 ghz
.param load_comparator_input=3.937f $ comparator signal pin, mean of clock low and high, .ac at 4 ghz
.param load_clock_pin=5.329f $ comparator clock pin, charge of a 25 ps rising edge over vdd
.param load_ctle_ohm=131.9 $ ctle output resistance a side, .ac at 4 ghz
