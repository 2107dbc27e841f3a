offset bench: slicer offset calibration over mismatch seeds
* ----------------------------------------------------------------------------
* offset.sp  trim search and residual offset of both slicers
* ----------------------------------------------------------------------------
* The run folder holds offset_setup.sp (models, cells, corner), offset_plan.ngs
* (seeds and decision counts) and one mismatch_SEED.ngs for each seed listed.

.include offset_setup.sp

.param rsrc = 50

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Xbias nbias vdd 0 bias

* ----------------------------------------------------------------------------
* Pad, termination and preamp
* ----------------------------------------------------------------------------
* The pad is held at vdd/2 (the idle level) plus the bisection's input by a
* source behind 50 ohm. The termination sets the pad against ref exactly as
* in the lane.

Vsrc  src   0 dc {vdd/2}
Rsrc  src   pad {rsrc}
Xpad  pad   vdd 0 pad_esd
Xterm pad   ref vdd 0 rx_term
Xpre  pad   ref prep pren nbias vdd 0 rx_preamp
Cw_prep prep 0 {0.15f*wire_scale*cscale}
Cw_pren pren 0 {0.15f*wire_scale*cscale}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* Each seed runs one transient from the operating point, with both slicers
* clocked together at 5 GHz, each through its own kit buffer. Its first
* decision is never read, because it follows a complete precharge that the
* slicer never gets in operation. From the second on, one decision is read
* from the SR latches every cycle, 155 ps after its rising edge.

Vck_even ck_even_in 0 pulse(0 {vdd} 5p 20p 20p 80p 200p)
Vck_odd  ck_odd_in  0 pulse(0 {vdd} 5p 20p 20p 80p 200p)
Xck_even 0 vdd ck_even_in clk_even BUFx4_ASAP7_75t_R
Xck_odd  0 vdd ck_odd_in  clk_odd  BUFx4_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Trim codes
* ----------------------------------------------------------------------------
* Static levels, set by alter from the control block below.

Ve0   se0   0 dc 0
Ve1   se1   0 dc 0
Ve2   se2   0 dc 0
Ve3   se3   0 dc 0
Ve4   se4   0 dc 0
Ve5   se5   0 dc 0
Vo0   so0   0 dc 0
Vo1   so1   0 dc 0
Vo2   so2   0 dc 0
Vo3   so3   0 dc 0
Vo4   so4   0 dc 0
Vo5   so5   0 dc 0
Xbe0  0 vdd se0 te0 BUFx2_ASAP7_75t_R
Xbe1  0 vdd se1 te1 BUFx2_ASAP7_75t_R
Xbe2  0 vdd se2 te2 BUFx2_ASAP7_75t_R
Xbe3  0 vdd se3 te3 BUFx2_ASAP7_75t_R
Xbe4  0 vdd se4 te4 BUFx2_ASAP7_75t_R
Xbe5  0 vdd se5 te5 BUFx2_ASAP7_75t_R
Xbo0  0 vdd so0 to0 BUFx2_ASAP7_75t_R
Xbo1  0 vdd so1 to1 BUFx2_ASAP7_75t_R
Xbo2  0 vdd so2 to2 BUFx2_ASAP7_75t_R
Xbo3  0 vdd so3 to3 BUFx2_ASAP7_75t_R
Xbo4  0 vdd so4 to4 BUFx2_ASAP7_75t_R
Xbo5  0 vdd so5 to5 BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Slicers and their loads
* ----------------------------------------------------------------------------

Xeven prep pren clk_even te0 te1 te2 te3 te4 te5 even evenb vdd 0 rx_slicer
Xodd  prep pren clk_odd  to0 to1 to2 to3 to4 to5 odd  oddb  vdd 0 rx_slicer
Xle   0 vdd even  even_load  BUFx2_ASAP7_75t_R
Xleb  0 vdd evenb evenb_load BUFx2_ASAP7_75t_R
Xlo   0 vdd odd   odd_load   BUFx2_ASAP7_75t_R
Xlob  0 vdd oddb  oddb_load  BUFx2_ASAP7_75t_R

* The SR latches are bistable at the operating point.
.nodeset v(even)=0 v(evenb)={vdd} v(odd)=0 v(oddb)={vdd}

* The first Newton attempt from zero never converges here, so it is skipped
* for gmin stepping. Source stepping alone takes a third of the iterations
* but failed on some seeds.
.option noopiter

.control
set num_threads=1
source offset_plan.ngs

* ----------------------------------------------------------------------------
* Input scale
* ----------------------------------------------------------------------------
* The source and the termination divide the source's step, so the control
* works in pad - ref and converts with the divider measured here.

* Vectors that must outlive an analysis are made first, in the constant
* plot, because a vector made while an analysis plot is current is lost with
* that plot.
let supply = 0
let idle = 0
let divider = 0
let above_e = 0
let above_o = 0

* One DC sweep over both source levels, because a second operating point
* on its own did not converge on the ss models at 0 C.
let probe_lo = @vdd[dc]/2
let probe_hi = @vdd[dc]/2 + 0.01
dc vsrc $&probe_lo $&probe_hi 0.01
let supply = v(vdd)[0]
let idle = v(pad)[0] - v(ref)[0]
let divider = (v(pad)[1] - v(ref)[1] - idle)/0.01
destroy all
print supply idle divider


* ----------------------------------------------------------------------------
* Seeds
* ----------------------------------------------------------------------------
* Stages of each seed: 1 binary search of the code with one decision a step
* at zero input, 2 bisection at the code found, 3 at code 32, 4 at code 0,
* 5 at code 63, 6 at code 31 for the step across the major carry. Both
* slicers share the input, so a bisection applies the midpoint of the wider
* of the two intervals and narrows every interval that contains it.

* The transient is paused at each read, and the codes and the input of the
* next decision are altered while it is paused, 45 ps before the next rising
* edge. The pad and the preamp settle within about 30 ps. A stage's new codes
* get settle_cycles more cycles before its first read, because without one
* the first decision at code 31 after code 63 moved the threshold by 0.8 mV.
* The search steps get none.

let decisions = mean(stage_decisions)*length(stage_decisions)
let end_time = first_read + cycle*(decisions + 6*settle_cycles + 4)

let index = 0
while index < seed_count
  let seed = first_seed + index
  set mismatch_file = "mismatch_{$&seed}.ngs"
  source $mismatch_file

  let code_e = 0
  let code_o = 0
  let found_e = -1
  let found_o = -1
  let th_code_e = 0
  let th_code_o = 0
  let th_mid_e = 0
  let th_mid_o = 0
  let th_low_e = 0
  let th_low_o = 0
  let th_high_e = 0
  let th_high_o = 0
  let th_carry_e = 0
  let th_carry_o = 0
  let outside_e = 0
  let outside_o = 0
  let beyond_e = 0
  let beyond_o = 0
  let lo_e = 0
  let hi_e = 0
  let lo_o = 0
  let hi_o = 0

  * made here, in the constant plot, to outlive the transient
  let count = 0
  let set_e = 0
  let set_o = 0
  let start_lo_e = 0
  let start_hi_e = 0
  let start_lo_o = 0
  let start_hi_o = 0
  let step = 0
  let weight = 0
  let input_mv = 0
  let level_e = 0
  let level_o = 0
  let source_v = 0
  let near_e = 0
  let near_o = 0
  let far_e = 0
  let far_o = 0
  let last = 0
  let read_time = 0
  let running = 0
  let read_at = first_read

  foreach stage 1 2 3 4 5 6
    let count = stage_decisions[$stage - 1]
    if $stage = 1
      let code_e = 0
      let code_o = 0
    end
    if $stage = 2
      let set_e = found_e
      let set_o = found_o
      let lo_e = -residual_window_mv
      let hi_e = residual_window_mv
      let lo_o = -residual_window_mv
      let hi_o = residual_window_mv
    end
    if $stage = 3
      let set_e = 32
      let set_o = 32
      let lo_e = mid_centre_mv - mid_window_mv
      let hi_e = mid_centre_mv + mid_window_mv
      let lo_o = mid_centre_mv - mid_window_mv
      let hi_o = mid_centre_mv + mid_window_mv
    end
    if $stage = 4
      let set_e = 0
      let set_o = 0
      let lo_e = th_mid_e - reach_far_mv
      let hi_e = th_mid_e - reach_near_mv
      let lo_o = th_mid_o - reach_far_mv
      let hi_o = th_mid_o - reach_near_mv
    end
    if $stage = 5
      let set_e = 63
      let set_o = 63
      let lo_e = th_mid_e + reach_near_mv
      let hi_e = th_mid_e + reach_far_mv
      let lo_o = th_mid_o + reach_near_mv
      let hi_o = th_mid_o + reach_far_mv
    end
    if $stage = 6
      let set_e = 31
      let set_o = 31
      let lo_e = th_mid_e - carry_window_mv
      let hi_e = th_mid_e + carry_window_mv
      let lo_o = th_mid_o - carry_window_mv
      let hi_o = th_mid_o + carry_window_mv
    end

    let start_lo_e = lo_e
    let start_hi_e = hi_e
    let start_lo_o = lo_o
    let start_hi_o = hi_o

    let step = 0
    while step < count

      * codes and input of this decision
      if $stage = 1
        let weight = 2^(5 - step)
        let set_e = code_e + weight
        let set_o = code_o + weight
        let input_mv = 0
      else
        if (hi_e - lo_e) ge (hi_o - lo_o)
          let input_mv = (lo_e + hi_e)/2
        else
          let input_mv = (lo_o + hi_o)/2
        end
      end
      if running and (step eq 0)
        let read_at = read_at + cycle*settle_cycles
      end
      foreach bit 0 1 2 3 4 5
        let level_e = supply*(floor(set_e/2^$bit) - 2*floor(set_e/2^($bit + 1)))
        let level_o = supply*(floor(set_o/2^$bit) - 2*floor(set_o/2^($bit + 1)))
        alter ve$bit dc = $&level_e
        alter vo$bit dc = $&level_o
      end
      let source_v = supply/2 + (input_mv/1000 - idle)/divider
      alter vsrc dc = $&source_v

      * run on to the read of this decision
      if running
        delete all
        stop when time > $&read_at
        resume
      else
        stop when time > $&read_at
        tran 1p $&end_time 0 2p
        let running = 1
      end
      let last = length(time) - 1
      let read_time = time[last]
      if (read_time lt read_at) or (read_time gt read_at + 10p)
        echo error: seed $&seed read at $&read_time s in place of $&read_at s
      end
      let above_e = v(even)[last] gt v(evenb)[last]
      let above_o = v(odd)[last] gt v(oddb)[last]
      let read_at = read_at + cycle

      * search keeps a bit whose threshold is still below zero
      if $stage = 1
        if above_e
          let code_e = set_e
        end
        if above_o
          let code_o = set_o
        end
      else
        if (input_mv gt lo_e) and (input_mv lt hi_e)
          if above_e
            let hi_e = input_mv
          else
            let lo_e = input_mv
          end
        end
        if (input_mv gt lo_o) and (input_mv lt hi_o)
          if above_o
            let hi_o = input_mv
          else
            let lo_o = input_mv
          end
        end
      end
      let step = step + 1
    end

    * A threshold that never left an edge of its window lies outside it. At
    * codes 0 and 63 a threshold beyond the far edge only means a larger
    * reach, so the far edge is kept as a lower bound and counted apart.
    if ($stage gt 1) and (count gt 0)
      let near_e = (lo_e eq start_lo_e) or (hi_e eq start_hi_e)
      let near_o = (lo_o eq start_lo_o) or (hi_o eq start_hi_o)
      let far_e = 0
      let far_o = 0
      if $stage = 4
        let near_e = hi_e eq start_hi_e
        let near_o = hi_o eq start_hi_o
        let far_e = lo_e eq start_lo_e
        let far_o = lo_o eq start_lo_o
      end
      if $stage = 5
        let near_e = lo_e eq start_lo_e
        let near_o = lo_o eq start_lo_o
        let far_e = hi_e eq start_hi_e
        let far_o = hi_o eq start_hi_o
      end
      let outside_e = outside_e + near_e
      let outside_o = outside_o + near_o
      let beyond_e = beyond_e + far_e
      let beyond_o = beyond_o + far_o
    end

    if $stage = 1
      let found_e = code_e
      let found_o = code_o
    end
    if $stage = 2
      let th_code_e = (lo_e + hi_e)/2
      let th_code_o = (lo_o + hi_o)/2
    end
    if $stage = 3
      let th_mid_e = (lo_e + hi_e)/2
      let th_mid_o = (lo_o + hi_o)/2
    end
    if $stage = 4
      let th_low_e = (lo_e + hi_e)/2
      let th_low_o = (lo_o + hi_o)/2
    end
    if $stage = 5
      let th_high_e = (lo_e + hi_e)/2
      let th_high_o = (lo_o + hi_o)/2
    end
    if $stage = 6
      let th_carry_e = (lo_e + hi_e)/2
      let th_carry_o = (lo_o + hi_o)/2
    end
  end

  * The paused transient is left unfinished, and the next tran starts anew.
  delete all
  destroy all
  echo result $&seed even $&found_e $&th_code_e $&th_mid_e $&th_low_e $&th_high_e $&th_carry_e $&outside_e $&beyond_e end
  echo result $&seed odd $&found_o $&th_code_o $&th_mid_o $&th_low_o $&th_high_o $&th_carry_o $&outside_o $&beyond_o end
  let index = index + 1
end

echo deck_done
.endc

.end
