* a value that is no number
.param load_ctle_output=100f
.param load_comparator_input=4.0.1f
.param load_clock_pin=5f
.param load_ctle_ohm=140
