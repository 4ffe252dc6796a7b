current_design trevik_ctrl

# CLOCKS
# The oscillators run near 23.5 kHz and stay under 100 kHz at every corner. They are constrained at 1 MHz, ten
# times the fastest corner, which leaves room for a humidity sensor far below its nominal capacitance.
set osc_period  1000
set sclk_period 100
set start_period 1000

create_clock -name osc_a -period $osc_period [get_ports osc_a]
create_clock -name osc_b -period $osc_period [get_ports osc_b]
create_clock -name sclk  -period $sclk_period [get_ports sclk]

# Only the falling edge of START clocks registers (the capture of MODE and LONG).
create_clock -name start -period $start_period -waveform [list 0 [expr {$start_period / 2}]] [get_ports start]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n mode long_count}]
set_load 0.02 [all_outputs]

# MODE and LONG settle 100 ns before START falls and hold 50 ns after it.
set_input_delay -clock start -clock_fall -max [expr {$start_period - 100}] [get_ports {mode long_count}]
set_input_delay -clock start -clock_fall -min 50 [get_ports {mode long_count}]

# The host samples SDO and DTR on the next rising SCLK edge, with 20 ns of setup.
set_output_delay -clock sclk -max 20 [get_ports {sdo dtr}]
set_output_delay -clock sclk -min 0 [get_ports {sdo dtr}]

# run and amode feed the level shifters of the analog part, which no clock samples, so they get no output delay.

# EXCEPTIONS
set gray_copy [get_cells -regexp {domain\[\d\]\.gray\[\d+\].*}]
set gray_meta [get_cells -regexp {domain\[\d\]\.gray_meta\[\d+\].*}]

# Bound the Gray copy to one measuring period, so the bits sampled together are never more than one count apart.
set_max_delay -ignore_clock_latency -from $gray_copy -to $gray_meta $osc_period

# The two oscillators are unrelated, so a hold check across the Gray crossing has no meaning.
set_false_path -hold -from $gray_copy -to $gray_meta

# DONE and the held result stop changing before DTR rises, and the host clocks SCLK only after it has seen DTR.
set_false_path -from [get_clocks {osc_a osc_b}] -to [get_clocks sclk]

# The release and the held MODE and LONG change only while both oscillators idle and SCLK is quiet.
set_false_path -from [get_clocks start] -to [get_clocks {osc_a osc_b sclk}]

# Releasing RST_N changes no state, because armed stays low until the next fall of START.
set_false_path -from [get_ports rst_n]
