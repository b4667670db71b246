Comparator offset and swapped offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Offset: sample VSTORE at vdd, step it by {step}, fire once and read ROSE.
* The flip point includes the input pair's and latch's mismatch (sign follows
* SWAP) and the pedestal left by the two T-switches (same sign in both).
* A bisection on step finds where ROSE flips, for each SWAP level.
* The operating point starts with the sample taken, so SAMPLE opens at 20 ns
* and the node steps 30 ns later. CMP_CLK rises 710 ns after the step ends,
* seven times 100 ohm on 1 nF and 10 ns more, since with 700 ns one firing
* stopped with "timestep too small" (signoff sim signoff/boxtide.toml
* comparator --corner tt).
.param step=0 swap_level=0
vnode node 0 pwl(0 {vdd} 50n {vdd} 150n {vdd+step})
rnode node vstore 100
cstore vstore 0 1n

vsample sample_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vswap swap_src 0 {swap_level*vdd}
vclk clk_src 0 pwl(0 0 860n 0 861n {vdd} 960n {vdd} 961n 0)
rsample sample_src sample_in 1k
rswap swap_src swap_in 1k
rclk clk_src clk_in 1k
csample sample_in 0 20f
cswap swap_in 0 20f
cclk clk_in 0 20f
xbsample sample sample_in vstore 0 sg13g2_buf_1
xbswap swap swap_in vstore 0 sg13g2_buf_1
xbclk cmp_clk clk_in vstore 0 sg13g2_buf_1
xdut vstore 0 sample swap cmp_clk rose comparator
xload rose_load rose vstore 0 sg13g2_buf_1

.control
set num_threads=1
save v(vstore) v(rose)

* A 1 ns step at most: with 20 ns ngspice stopped at some firings with
* "timestep too small", or misread them.
* bisection over -30 mV to +30 mV, 0.015 mV at the end. Each tran makes a
* new plot, so the loop keeps its state in shell variables.
set range_ok = 1
foreach swap 0 1
  alterparam swap_level = $swap

  * the ends must read fell and rose
  alterparam step = -30m
  reset
  tran 1n 1.16u 0 1n
  let vd = 0.5*v(vstore)[0]
  meas tran rose_low find v(rose) at=1.11u
  let fell_low = rose_low lt vd
  set fell_low = "$&fell_low"
  alterparam step = 30m
  reset
  tran 1n 1.16u 0 1n
  let vd = 0.5*v(vstore)[0]
  meas tran rose_high find v(rose) at=1.11u
  let rose_at_high = rose_high gt vd
  set rose_at_high = "$&rose_at_high"
  let bad = ($fell_low eq 0) + ($rose_at_high eq 0)
  if bad gt 0
    echo "offset beyond 30 mV or no decision at SWAP level $swap"
    set range_ok = 0
    meas tran no_decision when v(rose)=10
  end

  set low = -30e-3
  set high = 30e-3
  repeat 12
    let middle = 0.5*($low + $high)
    set middle = "$&middle"
    alterparam step = $middle
    reset
    tran 1n 1.16u 0 1n
    let vd = 0.5*v(vstore)[0]
    meas tran rose_now find v(rose) at=1.11u
    if rose_now gt vd
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset = 500*($low + $high)
  set offset_$swap = "$&offset"
end
if $range_ok eq 1
  let offset_mv = $offset_0
  let offset_swapped_mv = $offset_1
  print offset_mv offset_swapped_mv
end

.endc
.end
