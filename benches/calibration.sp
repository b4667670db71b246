Calibration logic driving the comparator through d_cosim
.include $ROOT/spice/calibration.spice
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/calibration.vvp"]

* VSTORE turns between the firings of the first pair (a tie at the 32-cycle
* dwell), rises 1 mV/us at c+1 after the doubled dwell and falls 1 mV/us at
* c-1 in the second pair, so the search steps from 8 to 9.
vnode node 0 pwl(0 {vdd} 4.3u {vdd} 7.3u {vdd+3m} 7.7u {vdd+3m} 8.3u {vdd-3m}
+ 15.2u {vdd-3m} 22.8u {vdd+4.6m} 29.3u {vdd+4.6m} 37.5u {vdd-3.6m})
rnode node vstore 100
cstore vstore 0 1n

* Release and a 10 MHz CLK
vbiasok biasok_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
vready ready_src 0 pwl(0 0 0.8u 0 0.801u {vdd})
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 49n 100n)
rbiasok biasok_src biasok 1k
rready ready_src ready 1k
rclk clk_src clk 1k
rcode0 0 code_in0 1k
rcode1 0 code_in1 1k
rcode2 0 code_in2 1k
rcode3 0 code_in3 1k
rload 0 code_load 1k

xcal clk biasok ready rose code_in0 code_in1 code_in2 code_in3 code_load
+ code0 code1 code2 code3 sample swap cmp_clk done vstore 0 calibration
xcmp vstore 0 sample swap cmp_clk rose comparator

* Next-stage loads
xl0 code0_load code0 vstore 0 sg13g2_buf_1
xl1 code1_load code1 vstore 0 sg13g2_buf_1
xl2 code2_load code2 vstore 0 sg13g2_buf_1
xl3 code3_load code3 vstore 0 sg13g2_buf_1
xl4 done_load done vstore 0 sg13g2_buf_1

.control
set num_threads=1
save v(vstore) v(code0) v(code1) v(code2) v(code3) v(sample) v(swap) v(cmp_clk) v(rose) v(done)
tran 1n 37.5u 0 5n
let vd = 0.5*v(vstore)[0]
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3))/v(vstore)

* reset code, then the first code under test
meas tran code_reset find code at=0.9u
meas tran tsample_first when v(sample)=vd rise=1
let tcode = tsample_first + 50n
meas tran code_settle find code at=$&tcode

* first pair at a 32-cycle dwell, split by the turn of VSTORE
meas tran tfire_first when v(cmp_clk)=vd rise=1
meas tran tfire_second when v(cmp_clk)=vd rise=2
meas tran tswap_first when v(swap)=vd rise=1
meas tran thold_first when v(sample)=vd fall=1
meas tran tcode_up_first when v(code3)=vd rise=1 td=$&thold_first
let tread_first = tfire_first + 150n
let tread_second = tfire_second + 150n
meas tran rose_first find v(rose) at=$&tread_first
meas tran rose_second find v(rose) at=$&tread_second

* same center at a 64-cycle dwell, c-1 tracked, then c+1 with VSTORE rising
meas tran tsample_retry when v(sample)=vd rise=2
let tcode_retry = tsample_retry + 50n
meas tran code_retry find code at=$&tcode_retry
meas tran thold_retry when v(sample)=vd fall=2
meas tran tcode_up_retry when v(code3)=vd rise=1 td=$&thold_retry
meas tran tfire_third when v(cmp_clk)=vd rise=3
meas tran tfire_fourth when v(cmp_clk)=vd rise=4
let tread_third = tfire_third + 150n
let tread_fourth = tfire_fourth + 150n
meas tran rose_third find v(rose) at=$&tread_third
meas tran rose_fourth find v(rose) at=$&tread_fourth

* second pair, c+1 tracked, then c-1 with VSTORE falling
meas tran thold_reverse when v(sample)=vd fall=3
meas tran tcode_down_reverse when v(code3)=vd fall=1 td=$&thold_reverse
meas tran tfire_fifth when v(cmp_clk)=vd rise=5
meas tran tfire_sixth when v(cmp_clk)=vd rise=6
let tread_fifth = tfire_fifth + 150n
let tread_sixth = tfire_sixth + 150n
meas tran rose_fifth find v(rose) at=$&tread_fifth
meas tran rose_sixth find v(rose) at=$&tread_sixth

* next center
meas tran tsample_step when v(sample)=vd rise=4
let tcode_step = tsample_step + 50n
meas tran code_step find code at=$&tcode_step

let dwell_first_cycles = (tfire_first - tcode_up_first)/100n
let dwell_low_cycles = (thold_retry - tsample_retry)/100n
let dwell_next_cycles = (tfire_third - tcode_up_retry)/100n
let dwell_reverse_cycles = (tfire_fifth - tcode_down_reverse)/100n
let swap_between = (tswap_first lt tfire_second) * (tswap_first gt tfire_first)
let tie_first_pair = (rose_first gt vd) * (rose_second lt vd)
let rose_first_pair = (rose_third gt vd) + (rose_fourth gt vd)
let rose_second_pair = (rose_fifth gt vd) + (rose_sixth gt vd)
print code_reset code_settle code_retry code_step
print dwell_first_cycles dwell_low_cycles dwell_next_cycles dwell_reverse_cycles
print swap_between tie_first_pair rose_first_pair rose_second_pair
.endc
.end
