saver_biquad tune: Q with f0 tuned to 1 MHz and 4 MHz

.include filter.spice
.param vdd=1.8
isig 0 src dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Scale both tuning currents until f0 lands on each target; gm grows about as the current to the 0.8.
* The search state is kept in variables, because each analysis opens a new plot.
foreach target 1e6 4e6
  if $target < 2e6
    set k = 0.4
  else
    set k = 2.7
  end
  foreach step 1 2 3 4 5 6 7
    alterparam scale = $k
    reset
    ac dec 40 1k 100meg
    let mag = db(i(vslp))
    meas ac g10k find mag at=10k
    let g3 = g10k - 3
    meas ac fcut when mag=g3
    let knew = $k * ($target/fcut)^1.25
    set k = $&knew
  end
  alterparam scale = $k
  reset
  op
  .include ../build/saturation.inc
  echo tuning scale for $target Hz: $k
  if $target < 2e6
    let sat_margin_1mhz_mv = 1000*satmin
    print sat_margin_1mhz_mv
  else
    let sat_margin_4mhz_mv = 1000*satmin
    print sat_margin_4mhz_mv
  end
  ac dec 40 1k 100meg
  let h = i(vslp)
  if $target < 2e6
    wrdata tune_1mhz.txt h
  else
    wrdata tune_4mhz.txt h
  end
end
.endc
.end
