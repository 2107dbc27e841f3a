trim_transfer: slicer trim thresholds in the offset bench and in the lane
* ----------------------------------------------------------------------------
* trim_transfer.sp  offset-bench and lane slicer thresholds at three codes
* ----------------------------------------------------------------------------
* Run from the bench's run folder, which holds the corner's header and cells.
* Two receivers run side by side, each behind its own pad source: the offset
* bench's (termination, preamp and both slicers clocked together) and the
* lane's own data path level (both slicers on clk and clkb, divider and
* demux behind them).
.include header.spice
.include cells.spice
.include lane_levels.sp

.param vddrx = {vdd}
.param rsrc  = 50

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vrx    vrx    0 {vddrx}
Vbench vbench 0 {vddrx}

* ----------------------------------------------------------------------------
* Trim codes, shared by all four slicers
* ----------------------------------------------------------------------------
* Static levels, set by alter from the control block below.

Vt0   st0  0 dc 0
Vt1   st1  0 dc 0
Vt2   st2  0 dc 0
Vt3   st3  0 dc 0
Vt4   st4  0 dc 0
Vt5   st5  0 dc 0

* ----------------------------------------------------------------------------
* Offset bench receiver
* ----------------------------------------------------------------------------
* As in the offset bench: both slicers clocked together at 5 GHz, each
* through its own kit buffer, each trim bit through its own BUFx2, and a
* BUFx2 on every slicer output.

Vsrc_o  src_o 0 dc {vddrx/2}
Rsrc_o  src_o pad_o {rsrc}
Xbias_o nbias_o vrx 0 bias
Xpad_o  pad_o vrx 0 pad_esd
Xterm_o pad_o ref_o vrx 0 rx_term
Xpre_o  pad_o ref_o prep_o pren_o nbias_o vrx 0 rx_preamp
Cw_prep_o prep_o 0 {0.15f*wire_scale*cscale}
Cw_pren_o pren_o 0 {0.15f*wire_scale*cscale}

Vck_even ck_even_in 0 pulse(0 {vddrx} 5p 20p 20p 80p 200p)
Vck_odd  ck_odd_in  0 pulse(0 {vddrx} 5p 20p 20p 80p 200p)
Xck_even 0 vrx ck_even_in clk_even BUFx4_ASAP7_75t_R
Xck_odd  0 vrx ck_odd_in  clk_odd  BUFx4_ASAP7_75t_R

Xbe0  0 vrx st0 te0 BUFx2_ASAP7_75t_R
Xbe1  0 vrx st1 te1 BUFx2_ASAP7_75t_R
Xbe2  0 vrx st2 te2 BUFx2_ASAP7_75t_R
Xbe3  0 vrx st3 te3 BUFx2_ASAP7_75t_R
Xbe4  0 vrx st4 te4 BUFx2_ASAP7_75t_R
Xbe5  0 vrx st5 te5 BUFx2_ASAP7_75t_R
Xbo0  0 vrx st0 to0 BUFx2_ASAP7_75t_R
Xbo1  0 vrx st1 to1 BUFx2_ASAP7_75t_R
Xbo2  0 vrx st2 to2 BUFx2_ASAP7_75t_R
Xbo3  0 vrx st3 to3 BUFx2_ASAP7_75t_R
Xbo4  0 vrx st4 to4 BUFx2_ASAP7_75t_R
Xbo5  0 vrx st5 to5 BUFx2_ASAP7_75t_R

Xeven prep_o pren_o clk_even te0 te1 te2 te3 te4 te5 even evenb vrx 0 rx_slicer
Xodd  prep_o pren_o clk_odd  to0 to1 to2 to3 to4 to5 odd  oddb  vrx 0 rx_slicer
Xle   0 vrx even  even_load  BUFx2_ASAP7_75t_R
Xleb  0 vrx evenb evenb_load BUFx2_ASAP7_75t_R
Xlo   0 vrx odd   odd_load   BUFx2_ASAP7_75t_R
Xlob  0 vrx oddb  oddb_load  BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Lane receiver
* ----------------------------------------------------------------------------
* The lane's data path level with the lane deck's gearbox loads, its trims
* through the lane bench's code buffers. clk and clkb rise 100 ps apart, and
* both start low so that no slicer evaluates at the operating point.

Vsrc_l  src_l 0 dc {vddrx/2}
Rsrc_l  src_l rxpad {rsrc}
Xbias_l nbias_l vrx 0 bias

Vck   ck_in  0 pulse(0 {vddrx} 5p 20p 20p 80p 200p)
Vckb  ckb_in 0 pulse(0 {vddrx} 105p 20p 20p 80p 200p)
Xck   0 vbench ck_in  clk  BUFx4_ASAP7_75t_R
Xckb  0 vbench ckb_in clkb BUFx4_ASAP7_75t_R

Vs_rst s_rst 0 pwl(0 0 40p 0 60p {vddrx})
Xb_rst 0 vbench s_rst rst_n BUFx2_ASAP7_75t_R

Xle0  0 vbench st0 le0 BUFx2_ASAP7_75t_R
Xle1  0 vbench st1 le1 BUFx2_ASAP7_75t_R
Xle2  0 vbench st2 le2 BUFx2_ASAP7_75t_R
Xle3  0 vbench st3 le3 BUFx2_ASAP7_75t_R
Xle4  0 vbench st4 le4 BUFx2_ASAP7_75t_R
Xle5  0 vbench st5 le5 BUFx2_ASAP7_75t_R
Xlo0  0 vbench st0 lo0 BUFx2_ASAP7_75t_R
Xlo1  0 vbench st1 lo1 BUFx2_ASAP7_75t_R
Xlo2  0 vbench st2 lo2 BUFx2_ASAP7_75t_R
Xlo3  0 vbench st3 lo3 BUFx2_ASAP7_75t_R
Xlo4  0 vbench st4 lo4 BUFx2_ASAP7_75t_R
Xlo5  0 vbench st5 lo5 BUFx2_ASAP7_75t_R

Xrxd rxpad clk clkb le0 le1 le2 le3 le4 le5 lo0 lo1 lo2 lo3 lo4 lo5 rst_n
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx_clk1p25 prep pren nbias_l vrx vrx vrx vrx vrx 0 rx_lane_data

Cl_rxclk rx_clk1p25 0 2f
Cl_rx0   rx0        0 1f
Cl_rx1   rx1        0 1f
Cl_rx2   rx2        0 1f
Cl_rx3   rx3        0 1f
Cl_rx4   rx4        0 1f
Cl_rx5   rx5        0 1f
Cl_rx6   rx6        0 1f
Cl_rx7   rx7        0 1f

* The SR latches are bistable with their clocks low.
.nodeset v(even)=0 v(evenb)={vddrx} v(odd)=0 v(oddb)={vddrx}
.nodeset v(xrxd.even)=0 v(xrxd.evenb)={vddrx} v(xrxd.odd)=0 v(xrxd.oddb)={vddrx}

* As in the offset bench, the first Newton attempt is skipped for gmin
* stepping.
.option noopiter

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Input scale
* ----------------------------------------------------------------------------
* The bisections work in pad - ref, converted with each receiver's divider.
* Vectors that must outlive an analysis are made here, in the constant plot.

let supply = 0
let idle_o = 0
let idle_l = 0
let divider_o = 0
let divider_l = 0
let lo_oe = 0
let hi_oe = 0
let lo_oo = 0
let hi_oo = 0
let lo_le = 0
let hi_le = 0
let lo_lo = 0
let hi_lo = 0
let in_o = 0
let in_l = 0
let above = 0
let level = 0
let source_v = 0
let step = 0
let done = 0
let index = 0
let read = 0
let bit_on = 0
let far = 0
let min_o = 0
let max_o = 0
let min_l = 0
let max_l = 0
let threshold = 0

let probe_lo = @vrx[dc]/2
let probe_hi = @vrx[dc]/2 + 0.01
dc vsrc_o $&probe_lo $&probe_hi 0.01 vsrc_l $&probe_lo $&probe_hi 0.01
let supply = v(vrx)[0]
let idle_o = v(pad_o)[0] - v(ref_o)[0]
let idle_l = v(rxpad)[0] - v(xrxd.ref)[0]
let divider_o = (v(pad_o)[1] - v(ref_o)[1] - idle_o)/0.01
let divider_l = (v(rxpad)[2] - v(xrxd.ref)[2] - idle_l)/0.01
destroy all
print supply idle_o idle_l divider_o divider_l

* ----------------------------------------------------------------------------
* Bisections
* ----------------------------------------------------------------------------
* Each step is a fresh transient from the operating point. The second
* decision of each slicer is read 155 ps after its clock's rising edge, as
* in the offset bench. In each receiver both slicers share the input, so a
* step applies the midpoint of the wider interval and narrows every interval
* that holds it.

let steps = 30
let window_mv = 200
let resolution_mv = 0.1
let read_first = 360p
let read_second = 460p

foreach code 0 32 63
  foreach bit 0 1 2 3 4 5
    let level = supply*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vt$bit dc = $&level
  end
  let lo_oe = -window_mv
  let hi_oe = window_mv
  let lo_oo = -window_mv
  let hi_oo = window_mv
  let lo_le = -window_mv
  let hi_le = window_mv
  let lo_lo = -window_mv
  let hi_lo = window_mv
  let step = 0
  let done = 0
  while done eq 0

    * inputs of this step
    if (hi_oe - lo_oe) ge (hi_oo - lo_oo)
      let in_o = (lo_oe + hi_oe)/2
    else
      let in_o = (lo_oo + hi_oo)/2
    end
    if (hi_le - lo_le) ge (hi_lo - lo_lo)
      let in_l = (lo_le + hi_le)/2
    else
      let in_l = (lo_lo + hi_lo)/2
    end
    let source_v = supply/2 + (in_o/1000 - idle_o)/divider_o
    alter vsrc_o dc = $&source_v
    let source_v = supply/2 + (in_l/1000 - idle_l)/divider_l
    alter vsrc_l dc = $&source_v
    tran 1p 470p 0 2p

    * decisions
    meas tran q find v(even) at=$&read_first
    meas tran qb find v(evenb) at=$&read_first
    let above = q gt qb
    if (in_o gt lo_oe) and (in_o lt hi_oe)
      if above
        let hi_oe = in_o
      else
        let lo_oe = in_o
      end
    end
    meas tran q find v(odd) at=$&read_first
    meas tran qb find v(oddb) at=$&read_first
    let above = q gt qb
    if (in_o gt lo_oo) and (in_o lt hi_oo)
      if above
        let hi_oo = in_o
      else
        let lo_oo = in_o
      end
    end
    meas tran q find v(xrxd.even) at=$&read_first
    meas tran qb find v(xrxd.evenb) at=$&read_first
    let above = q gt qb
    if (in_l gt lo_le) and (in_l lt hi_le)
      if above
        let hi_le = in_l
      else
        let lo_le = in_l
      end
    end
    meas tran q find v(xrxd.odd) at=$&read_second
    meas tran qb find v(xrxd.oddb) at=$&read_second
    let above = q gt qb
    if (in_l gt lo_lo) and (in_l lt hi_lo)
      if above
        let hi_lo = in_l
      else
        let lo_lo = in_l
      end
    end

    let step = step + 1
    let done = ((hi_oe - lo_oe) le resolution_mv) and ((hi_oo - lo_oo) le resolution_mv)
    let done = done and ((hi_le - lo_le) le resolution_mv) and ((hi_lo - lo_lo) le resolution_mv)
    if (done eq 0) and (step ge steps)
      echo error: code $code not resolved in $&steps steps
      let done = 1
    end

    * idle trim nets of every slicer at its read, last step only (cell 6 is
    * the fixed unit on xp)
    if done
      let min_o = supply
      let max_o = 0
      let min_l = supply
      let max_l = 0
      let index = 0
      foreach slicer xeven xodd xrxd.xeven xrxd.xodd
        let read = read_first
        if index eq 3
          let read = read_second
        end
        foreach cell 0 1 2 3 4 5 6
          if $cell = 6
            meas tran far find v({$slicer}.xtpf.far) at=$&read
          else
            let bit_on = floor($code/2^$cell) - 2*floor($code/2^($cell + 1))
            if bit_on
              meas tran far find v({$slicer}.xtn{$cell}.far) at=$&read
            else
              meas tran far find v({$slicer}.xtp{$cell}.far) at=$&read
            end
          end
          if index lt 2
            let min_o = min_o + (far - min_o)*(far lt min_o)
            let max_o = max_o + (far - max_o)*(far gt max_o)
          else
            let min_l = min_l + (far - min_l)*(far lt min_l)
            let max_l = max_l + (far - max_l)*(far gt max_l)
          end
        end
        let index = index + 1
      end
    end
    destroy all
  end

  let threshold = (lo_oe + hi_oe)/2
  echo "offset_even_code{$code}_mv = $&threshold"
  let threshold = (lo_oo + hi_oo)/2
  echo "offset_odd_code{$code}_mv = $&threshold"
  let threshold = (lo_le + hi_le)/2
  echo "lane_even_code{$code}_mv = $&threshold"
  let threshold = (lo_lo + hi_lo)/2
  echo "lane_odd_code{$code}_mv = $&threshold"
  echo "offset_idle_min_code{$code}_v = $&min_o"
  echo "offset_idle_max_code{$code}_v = $&max_o"
  echo "lane_idle_min_code{$code}_v = $&min_l"
  echo "lane_idle_max_code{$code}_v = $&max_l"
end

* ----------------------------------------------------------------------------
* Idle trim nets at the operating point
* ----------------------------------------------------------------------------
* At code 0 every cell on xp is idle.

foreach bit 0 1 2 3 4 5
  alter vt$bit dc = 0
end
op
let far = v(xeven.xtp5.far)
echo "offset_idle_op_code0_v = $&far"
let far = v(xrxd.xeven.xtp5.far)
echo "lane_idle_op_code0_v = $&far"

echo deck_done
.endc

.end
