rx_slicer bench: clock to q, offset, trim transfer and power
* ----------------------------------------------------------------------------
* rx_slicer.sp  slicer timing, offset and trim testbench
* ----------------------------------------------------------------------------

.param vcm  = 0.52
.param rsrc = 300
.param vstep = 10m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Vdut feeds only the slicer that clk_to_q and power_uw are read from.

Vdd   vdd  0 {vdd}
Vdut  vdut 0 {vdd}
Vcm   cm   0 {vcm}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* 5 GHz, 20 ps edges, rising at 100 ps, 300 ps and so on. Every slicer gets
* its own buffer, so the edges are alike and the loads do not interact.

Vclk  clkin 0 pulse(0 {vdd} 90p 20p 20p 80p 200p)

* ----------------------------------------------------------------------------
* Slicer with trim buffers and output load
* ----------------------------------------------------------------------------

.subckt trimmed inp inn clkin t0 t1 t2 t3 t4 t5 q qb vs vdd vss
Xck  vss vdd clkin clk BUFx4_ASAP7_75t_R
Xb0  vss vdd t0 trim0 BUFx2_ASAP7_75t_R
Xb1  vss vdd t1 trim1 BUFx2_ASAP7_75t_R
Xb2  vss vdd t2 trim2 BUFx2_ASAP7_75t_R
Xb3  vss vdd t3 trim3 BUFx2_ASAP7_75t_R
Xb4  vss vdd t4 trim4 BUFx2_ASAP7_75t_R
Xb5  vss vdd t5 trim5 BUFx2_ASAP7_75t_R
Xs   inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vs vss rx_slicer
Xlq  vss vdd q  ql  INVx2_ASAP7_75t_R
Xlb  vss vdd qb qbl INVx2_ASAP7_75t_R
.ends trimmed

* ----------------------------------------------------------------------------
* Timing and power slicer, code 32
* ----------------------------------------------------------------------------
* The input alternates between +vstep and -vstep, changing in the middle of
* the precharge phase, so q rises after the 300 ps edge and falls after 500 ps.

Vtp   tp  cm  pulse({-vstep/2} {vstep/2} 240p 20p 20p 180p 400p)
Vtn   cm  tn  pulse({-vstep/2} {vstep/2} 240p 20p 20p 180p 400p)
Rtp   tp  ti  {rsrc}
Rtn   tn  tb  {rsrc}
Xt    ti tb clkin 0 0 0 0 0 vdd qt qtb vdut vdd 0 trimmed

* ----------------------------------------------------------------------------
* Offset slicers, one a code
* ----------------------------------------------------------------------------
* Each input pair is set to +-vd/2 about cm by the bisection below.

Vp0   p0  cm  dc 0
Vn0   cm  n0  dc 0
Rp0   p0  i0  {rsrc}
Rn0   n0  b0  {rsrc}
X0    i0 b0 clkin 0 0 0 0 0 0 q0 qb0 vdd vdd 0 trimmed

Vp16  p16 cm  dc 0
Vn16  cm  n16 dc 0
Rp16  p16 i16 {rsrc}
Rn16  n16 b16 {rsrc}
X16   i16 b16 clkin 0 0 0 0 vdd 0 q16 qb16 vdd vdd 0 trimmed

Vp31  p31 cm  dc 0
Vn31  cm  n31 dc 0
Rp31  p31 i31 {rsrc}
Rn31  n31 b31 {rsrc}
X31   i31 b31 clkin vdd vdd vdd vdd vdd 0 q31 qb31 vdd vdd 0 trimmed

Vp32  p32 cm  dc 0
Vn32  cm  n32 dc 0
Rp32  p32 i32 {rsrc}
Rn32  n32 b32 {rsrc}
X32   i32 b32 clkin 0 0 0 0 0 vdd q32 qb32 vdd vdd 0 trimmed

Vp33  p33 cm  dc 0
Vn33  cm  n33 dc 0
Rp33  p33 i33 {rsrc}
Rn33  n33 b33 {rsrc}
X33   i33 b33 clkin vdd 0 0 0 0 vdd q33 qb33 vdd vdd 0 trimmed

Vp48  p48 cm  dc 0
Vn48  cm  n48 dc 0
Rp48  p48 i48 {rsrc}
Rn48  n48 b48 {rsrc}
X48   i48 b48 clkin 0 0 0 0 vdd vdd q48 qb48 vdd vdd 0 trimmed

Vp63  p63 cm  dc 0
Vn63  cm  n63 dc 0
Rp63  p63 i63 {rsrc}
Rn63  n63 b63 {rsrc}
X63   i63 b63 clkin vdd vdd vdd vdd vdd vdd q63 qb63 vdd vdd 0 trimmed


* Every transient starts from uic, because the SR latches sit metastable at
* the operating point and eight of them together stop it from converging. The
* first 100 ps of precharge bring every node up before the first edge.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Clock to q and power
* ----------------------------------------------------------------------------

tran 0.5p 1000p uic
meas tran v_sup find v(vdut) at=50p
let half = v_sup/2
meas tran t_rise_clk when v(xt.clk)=half rise=1 td=250p
meas tran t_rise_q   when v(qt)=half rise=1 td=250p
meas tran t_fall_clk when v(xt.clk)=half rise=1 td=450p
meas tran t_fall_q   when v(qt)=half fall=1 td=450p
meas tran i_dut avg i(vdut) from=400p to=800p
let clk_to_q_rise_ps = (t_rise_q - t_rise_clk)*1e12
let clk_to_q_fall_ps = (t_fall_q - t_fall_clk)*1e12
let clk_to_q_ps = max(clk_to_q_rise_ps, clk_to_q_fall_ps)
let power_uw = -i_dut*v_sup*1e6
print clk_to_q_rise_ps
print clk_to_q_fall_ps
print clk_to_q_ps
print power_uw
destroy all

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------
* A slicer that decides q high at vd puts its threshold below vd. Two clock
* cycles are run at each step and the second decision is read.

foreach code 0 16 31 32 33 48 63
  let lo_$code = -250m
  let hi_$code = 250m
end

let iteration = 0
while iteration < 15
  foreach code 0 16 31 32 33 48 63
    let mid = (lo_$code + hi_$code)/2
    let halfmid = mid/2
    alter vp$code dc = $&halfmid
    alter vn$code dc = $&halfmid
  end
  tran 0.5p 490p uic
  meas tran v_sup find v(vdd) at=480p
  foreach code 0 16 31 32 33 48 63
    meas tran qd find v(q$code) at=480p
    let mid = (lo_$code + hi_$code)/2
    if qd > v_sup/2
      let hi_$code = mid
    else
      let lo_$code = mid
    end
  end
  destroy all
  let iteration = iteration + 1
end

foreach code 0 16 31 32 33 48 63
  let offset_$code = (lo_$code + hi_$code)/2*1000
end
let offset_mv = offset_32
let trim_step_mv = max(offset_33 - offset_32, offset_32 - offset_31)
let trim_reach_pos_mv = offset_63 - offset_32
let trim_reach_neg_mv = offset_32 - offset_0
print offset_0 offset_16 offset_31 offset_32 offset_33 offset_48 offset_63
print offset_mv
print trim_step_mv
print trim_reach_pos_mv
print trim_reach_neg_mv
.endc

.end
