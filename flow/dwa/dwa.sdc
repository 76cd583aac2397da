# CLOCK
# p1 is high for the first 150 ns of the 325.52 ns period, and every register loads at its fall.
create_clock -name p1 -period 325.52 -waveform {0 150} [get_ports p1]

# PORT DRIVE AND LOAD
# p1 comes from a clock buffer of about the strength of sg13g2_buf_4, and the comparators' SR
# holds are no stronger than sg13g2_buf_1. Each output drives one DAC unit's gate drivers
# (about 5 fF) and about 15 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports p1]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n dwa_en d[*]}]
set_load 0.02 [all_outputs]

# COMPARATOR WORD
# The comparators decide at the pl rise, 130 ns into the period, within 5 ns, and hold their
# word until the next pl rise. Counted from the p1 fall (150 ns), d changes between 305.52 and
# 310.52 ns later, which is 20 to 15 ns before the next fall.
set_input_delay -clock p1 -clock_fall -max 310.52 [get_ports {d[*]}]
set_input_delay -clock p1 -clock_fall -min 305.52 [get_ports {d[*]}]

# SELECTION AND CODE
# The DAC reads sel from the p2 rise, 12.8 ns after the p1 fall, so sel and code must have
# settled by then (325.52 - 12.8 = 312.72 ns before the next fall).
set_output_delay -clock p1 -clock_fall -max 312.72 [all_outputs]
# Neither may change before the p1 fall at the pins, because a reader that samples code at
# that fall must still see the previous word.
set_output_delay -clock p1 -clock_fall -min 0 [all_outputs]

# RESET
# rst_n is asynchronous. It is released 160 ns before the first p1 fall in the modulator benches,
# so its spread to the reset pins is bounded by 100 ns, and removal has no meaning.
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]

# MODE
# dwa_en is static during a conversion and is set before rst_n is released.
set_false_path -from [get_ports dwa_en]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
