* no clock pin
.param load_ctle_output=100f
.param load_comparator_input=4f
.param load_ctle_ohm=140
