clk_interp phase step bench, 64 codes and the wrap
* ----------------------------------------------------------------------------
* clk_interp.sp  interpolator and converter, step table over all codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
.param tw = 400p
.param t0 = 2n
.param edge = 20p

vddi  vddi  0  {vdd}
vddc  vddc  0  {vdd}
vddl  vddl  0  {vdd}

* stand-in for the bias block, 25 uA a fin of nmos_lvt
ibias vddl  nbias  100u
NMb   nbias nbias 0 0 nmos_lvt l=20n nfin=4

* ----------------------------------------------------------------------------
* I and Q from the far end of the spine
* ----------------------------------------------------------------------------
* 400 mVppd at 5 GHz, common mode 0.52 V, Q 50 ps behind I, 200 ohm source
vip   sip  0  sin(0.52 0.1 5g 0 0 0)
vin   sin  0  sin(0.52 -0.1 5g 0 0 0)
vqp   sqp  0  sin(0.52 0.1 5g 0 0 -90)
vqn   sqn  0  sin(0.52 -0.1 5g 0 0 -90)
Rip   sip  ip  200
Rin   sin  in  200
Rqp   sqp  qp  200
Rqn   sqn  qn  200

* ----------------------------------------------------------------------------
* Code counter, one code a window
* ----------------------------------------------------------------------------
vc0   c0  0  pulse(0 {vdd} {t0+1*tw}  {edge} {edge} {1*tw-edge}  {2*tw})
vc1   c1  0  pulse(0 {vdd} {t0+2*tw}  {edge} {edge} {2*tw-edge}  {4*tw})
vc2   c2  0  pulse(0 {vdd} {t0+4*tw}  {edge} {edge} {4*tw-edge}  {8*tw})
vc3   c3  0  pulse(0 {vdd} {t0+8*tw}  {edge} {edge} {8*tw-edge}  {16*tw})
vc4   c4  0  pulse(0 {vdd} {t0+16*tw} {edge} {edge} {16*tw-edge} {32*tw})
vc5   c5  0  pulse(0 {vdd} {t0+32*tw} {edge} {edge} {32*tw-edge} {64*tw})
* Kit buffers here stalled the transient, so the counter drives through 1 kohm.
Rc0   c0  code0  1k
Rc1   c1  code1  1k
Rc2   c2  code2  1k
Rc3   c3  code3  1k
Rc4   c4  code4  1k
Rc5   c5  code5  1k

* ----------------------------------------------------------------------------
* Lane clock path
* ----------------------------------------------------------------------------
Xpi   ip in qp qn code0 code1 code2 code3 code4 code5 outp outn nbias vddi 0 clk_interp
Xc2c  outp outn clk clkb nbias vddc 0 clk_c2c

* two slicer clock pins, divider, demux latch and wire
Cclk  clk   0  6f
Cclkb clkb  0  6f

.control
set num_threads=1
* The counter moves every 400 ps from 2 ns on, and each window is judged on
* its first rising clk edge at least 200 ps after the code moved.
tran 0.5p 28.2n 0 1p

let vmid = v(vddi)[0]/2
let ncode = 65
let tedge = vector(65)
let k = 0
while k < ncode
  let tst = 2n + k*400p + 200p
  meas tran tx when v(clk)=$&vmid rise=1 td=$&tst
  let tedge[k] = tx
  let k = k + 1
end
let delay_ps = (tedge - 200p*floor(tedge/200p))*1e12
let dnext = vector(64)
let dthis = vector(64)
let k = 0
while k < 64
  let dnext[k] = delay_ps[k+1]
  let dthis[k] = delay_ps[k]
  let k = k + 1
end
let sraw = dnext - dthis
let step_ps = sraw - 200*floor((sraw + 100)/200)
let step_max_ps = maximum(step_ps)
let step_min_ps = minimum(step_ps)
let reversals = 0
let k = 0
while k < 64
  if step_ps[k] le 0
    let reversals = reversals + 1
  end
  let k = k + 1
end
let repeat_ps = delay_ps[64] - delay_ps[0]
print delay_ps
print step_ps

* duty cycle, crossing and power in the code 24 window
let tst = 2n + 24*400p + 150p
meas tran trise when v(clk)=$&vmid rise=1 td=$&tst
meas tran tfall when v(clk)=$&vmid fall=1 td=$&trise
meas tran tnext when v(clk)=$&vmid rise=1 td=$&tfall
let duty_error_ps = abs((tfall - trise) - (tnext - trise)/2)*1e12
meas tran tcross when v(clk)=v(clkb) rise=1 td=$&tst
meas tran vcross find v(clk) at=$&tcross
let cross_pct = 100*vcross/(2*vmid)
let tp0 = 2n + 24*400p
let tp1 = tp0 + 400p
meas tran iint avg i(vddi) from=$&tp0 to=$&tp1
meas tran ic2c avg i(vddc) from=$&tp0 to=$&tp1
let power_interp_mw = -iint*2*vmid*1e3
let power_c2c_mw = -ic2c*2*vmid*1e3
let power_mw = power_interp_mw + power_c2c_mw

* input to clk at code 0, from the I crossing at the interpolator pins
let tst = 2n + 64*400p + 200p
meas tran tclk0 when v(clk)=$&vmid rise=1 td=$&tst
let tin0 = tclk0 - 200p
meas tran tip0 when v(ip)=v(in) rise=1 td=$&tin0
let latency_ps = (tclk0 - tip0)*1e12

print step_max_ps step_min_ps reversals repeat_ps duty_error_ps cross_pct
print power_mw power_interp_mw power_c2c_mw latency_ps
.endc
.end
