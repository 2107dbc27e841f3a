clk_interp phase step bench, 64 codes and the wrap

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
.param tw = 400p
.param t0 = 1n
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
* Code counter, one code a window through kit buffers
* ----------------------------------------------------------------------------
vc0   c0  0  pulse(0 {vdd} {t0+1*tw}  {edge} {edge} {1*tw-edge}  {2*tw})
vc1   c1  0  pulse(0 {vdd} {t0+2*tw}  {edge} {edge} {2*tw-edge}  {4*tw})
vc2   c2  0  pulse(0 {vdd} {t0+4*tw}  {edge} {edge} {4*tw-edge}  {8*tw})
vc3   c3  0  pulse(0 {vdd} {t0+8*tw}  {edge} {edge} {8*tw-edge}  {16*tw})
vc4   c4  0  pulse(0 {vdd} {t0+16*tw} {edge} {edge} {16*tw-edge} {32*tw})
vc5   c5  0  pulse(0 {vdd} {t0+32*tw} {edge} {edge} {32*tw-edge} {64*tw})
Xb0   0 vddl c0 code0 BUFx2_ASAP7_75t_R
Xb1   0 vddl c1 code1 BUFx2_ASAP7_75t_R
Xb2   0 vddl c2 code2 BUFx2_ASAP7_75t_R
Xb3   0 vddl c3 code3 BUFx2_ASAP7_75t_R
Xb4   0 vddl c4 code4 BUFx2_ASAP7_75t_R
Xb5   0 vddl c5 code5 BUFx2_ASAP7_75t_R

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
tran 0.5p 27.2n 0 1p

let vmid = v(vddi)[0]/2
let ncode = 65
let tedge = vector(65)
let k = 0
while k < ncode
  let tst = 1n + k*400p + 200p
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
let reversals = sum(step_ps le 0)
let repeat_ps = delay_ps[64] - delay_ps[0]
print delay_ps
print step_ps
print step_max_ps step_min_ps reversals repeat_ps
.endc
.end
