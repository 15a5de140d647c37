* design constants for the reader's tests
.param load_ctle_output=100f $ own node a side

.param load_comparator_input=4f
.param load_clock_pin=5e-15
.param LOAD_CTLE_OHM=0.14k $ upper case and a scale
