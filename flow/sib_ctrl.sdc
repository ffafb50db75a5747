# sib_ctrl: clocks, ports and crossings (ps, fF)
current_design sib_ctrl

set ref_period  4000
set pclk_period 10000
# the ring's top, 6.142 GHz at ff, over the register's least ratio, 8: 0.768 GHz
set div_period  1300
# div is low for 1.5 to 2 ring periods of N: 1.5 x 163 ps at the top
set div_low     240

# clocks
create_clock -name ref  -period $ref_period  -waveform [list 0 [expr {$ref_period / 2}]] [get_ports refclk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name div  -period $div_period  -waveform [list 0 [expr {$div_period - $div_low}]] [get_ports div]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# early: the detector's decision, valid 0 to 400 ps after the rising ref edge (design review
# R2), captured on the falling edge
set_input_delay -clock ref -max 400 [get_ports early]
set_input_delay -clock ref -min 0   [get_ports early]

# q, f, g: the counter's captures, settled within its capture delay after a ref edge
set_input_delay -clock ref -max 500 [get_ports {q[*] f[*] g[*]}]
set_input_delay -clock ref -min 0   [get_ports {q[*] f[*] g[*]}]
# read only once settled, an edge or more after they change (sib_count's window): no hold check
set_false_path -hold -from [get_ports {q[*] f[*] g[*]}]

# bias, injection, counter, ratio, band, strobe and DAC bits: launched on the falling ref edge,
# settled within 1 ns of it, before the next strobe and pulse (design review R2)
set ana_out [get_ports {bias_en inj_en cnt_en cnt_clr ratio[*] band[*] strobe[*] dac[*]}]
set_output_delay -clock ref -max 1000 $ana_out
set_output_delay -clock ref -min 0    $ana_out

# sync: a rising-edge register; falls after the divider's restart on the same edge and
# within the reference's high phase (by 1.5 ns)
set_output_delay -clock ref -max [expr {$ref_period - 1500}] [get_ports sync]
set_output_delay -clock ref -min -20 [get_ports sync]

# APB: 40 % of pclk outside
set apb_in [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  -clock pclk -max [expr {0.4 * $pclk_period}] $apb_in
set_input_delay  -clock pclk -min 0 $apb_in
set_output_delay -clock pclk -max [expr {0.4 * $pclk_period}] [get_ports {prdata[*] pready}]
set_output_delay -clock pclk -min 0 [get_ports {prdata[*] pready}]

# rst_n: asynchronous assertion, release through synchronisers in ref and div; bounded
set_max_delay -ignore_clock_latency 2000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# crossings: ref, pclk and div are asynchronous; every crossing is synchronised, and each keeps
# a bound on its data path and no hold check
# ref to div: the watchdog's Gray code moves every 2 ns, so its bits' spread stays well under it
set_max_delay -ignore_clock_latency 1000 -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]
# div to ref: lost into its synchroniser and straight to inj_en
set_max_delay -ignore_clock_latency 2000 -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]
# div to pclk: lost into STATUS's synchroniser
set_max_delay -ignore_clock_latency 4000 -from [get_clocks div] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks div] -to [get_clocks pclk]
# pclk to ref: CTRL's levels through synchronisers; the configuration, quasi-static, is read at
# a start that comes after the write through a two-stage synchroniser
set_max_delay -ignore_clock_latency 4000 -from [get_clocks pclk] -to [get_clocks ref]
set_false_path -hold -from [get_clocks pclk] -to [get_clocks ref]
# ref to pclk: the status snapshot, held while its request crosses two pclk stages
set_max_delay -ignore_clock_latency 4000 -from [get_clocks ref] -to [get_clocks pclk]
set_false_path -hold -from [get_clocks ref] -to [get_clocks pclk]
