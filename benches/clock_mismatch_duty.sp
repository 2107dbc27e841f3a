* ----------------------------------------------------------------------------
* clock_mismatch_duty.sp  slicer clock duty cycle at a few held codes
* ----------------------------------------------------------------------------
* Included through the seed's header into the code sweep deck, whose lane
* clock, slicers and divider it runs. The run folder holds mismatch.ngs and
* duty_plan.ngs (codes, hold time, first window), and code_sources.sp holds
* each code for its window. This block ends ngspice with quit, so the sweep's
* own control block never runs. Where the seed is run again after a
* time step too small, that attempt's integration options follow in its
* header (clock_mismatch.sh, attempt).
.control
set num_threads=1
source mismatch.ngs
source duty_plan.ngs
tran 1p $&stop_time 0 2p

* ----------------------------------------------------------------------------
* High times and spacing, three reads a code
* ----------------------------------------------------------------------------
* clk_c2c's self-biased inputs settle with a time constant of about 0.7 ns
* after every code change, so each code is read on three periods 600 ps
* apart, the last one ending 60 ps before the next change, and the script
* extrapolates the geometric decay. Each figure is labelled ten times the
* code plus the read (0 to 2). A read starts on the first rising edge
* after its start time, and the high time runs to the falling edge after it.
let vhalf = v(vrx)[0]/2
let k = 0
while k < code_count
  let code = codes[k]
  let read = 0
  while read < 3
    let tfrom = first_window + k*hold_time - 360p - (2 - read)*600p
    meas tran tr_clk when v(clk)=$&vhalf rise=1 td=$&tfrom
    meas tran tf_clk when v(clk)=$&vhalf fall=1 td=$&tr_clk
    meas tran tr_clkb when v(clkb)=$&vhalf rise=1 td=$&tfrom
    meas tran tf_clkb when v(clkb)=$&vhalf fall=1 td=$&tr_clkb
    let value_clk = 1e12*(tf_clk - tr_clk) - 100
    let value_clkb = 1e12*(tf_clkb - tr_clkb) - 100
    let raw = 1e12*(tr_clkb - tr_clk) - 100
    let value_spacing = raw - 200*floor((raw + 100)/200)
    let label = 10*code + read
    echo "duty_clk_ps_$&label = $&value_clk"
    echo "duty_clkb_ps_$&label = $&value_clkb"
    echo "spacing_ps_$&label = $&value_spacing"
    let read = read + 1
  end
  let k = k + 1
end
echo deck_done
quit
.endc
