* the signal pin twice
.param load_ctle_output=100f
.param load_comparator_input=4f
.param load_clock_pin=5f
.param load_ctle_ohm=140
.param load_comparator_input=3.9f
