rx_demux bench: divider and demux timing with real slicers
* ----------------------------------------------------------------------------
* rx_demux.sp  demux and divider setup, hold, delay and word check
* ----------------------------------------------------------------------------

.param vcm   = 0.5
.param rsrc  = 300
.param amp   = 150m
.param vofs  = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Vdiv and Vdmx feed only the divider and the demux, for their power.

Vdd   vdd  0 {vdd}
Vdiv  vdiv 0 {vdd}
Vdmx  vdmx 0 {vdd}
Vcm   cm   0 {vcm}

* ----------------------------------------------------------------------------
* Clocks and reset
* ----------------------------------------------------------------------------
* clk rises at about 115 ps, 315 ps and so on. rst_n is released at 650 ps,
* so the first counting edge of clk is the one at 715 ps.

Vck   ckin  0 pulse(0 {vdd} 90p 20p 20p 80p 200p)
Vckb  ckbin 0 pulse({vdd} 0 90p 20p 20p 80p 200p)
Xck   vss vdd ckin  clk  BUFx4_ASAP7_75t_R
Xckb  vss vdd ckbin clkb BUFx4_ASAP7_75t_R
Vrst  rstin 0 pwl(0 0 640p 0 660p {vdd})
Xrst  vss vdd rstin rst_n BUFx2_ASAP7_75t_R
Vss   vss 0 0

* ----------------------------------------------------------------------------
* Data pattern
* ----------------------------------------------------------------------------
* PRBS7 (x^7+x^6+1, seed all ones) at 10 Gb/s, +-1 on node pat. Bit j is
* centred on 115 ps + j*100 ps, so even bits fall on rising edges of clk and
* odd bits on rising edges of clkb. amp is the peak-to-peak differential size
* and vofs a differential offset added to it.

Vpat  pat 0 pwl(
+ 0p +1  755p +1  775p -1  1355p -1  1375p +1  1455p +1
+ 1475p -1  1955p -1  1975p +1  2155p +1  2175p -1  2555p -1
+ 2575p +1  2655p +1  2675p -1  2755p -1  2775p +1  2855p +1
+ 2875p -1  3155p -1  3175p +1  3555p +1  3575p -1  3755p -1
+ 3775p +1  3855p +1  3875p -1  4155p -1  4175p +1  4255p +1
+ 4275p -1  4355p -1  4375p +1  4555p +1  4575p -1  4755p -1
+ 4775p +1  5055p +1  5075p -1  5155p -1  5175p +1  5255p +1
+ 5275p -1  5355p -1  5375p +1  5455p +1  5475p -1  5655p -1
+ 5675p +1  6155p +1  6175p -1  6255p -1  6275p +1  6355p +1
+ 6375p -1  6755p -1  6775p +1  7055p +1  7075p -1  7355p -1
+ 7375p +1  7455p +1  7475p -1  7655p -1  7675p +1  7755p +1
+ 7775p -1  7955p -1  7975p +1  8155p +1  8175p -1  8255p -1
+ 8275p +1  8455p +1  8475p -1  8555p -1  8575p +1  8655p +1
+ 8675p -1  8755p -1  8775p +1  8955p +1  8975p -1  9055p -1
+ 9075p +1  9455p +1  9475p -1  9555p -1  9575p +1  9755p +1
+ 9775p -1  10055p -1  10075p +1  10255p +1  10275p -1  10355p -1
+ 10375p +1  10455p +1  10475p -1  10655p -1  10675p +1  10755p +1
+ 10775p -1  10855p -1  10875p +1  11155p +1  11175p -1  11255p -1
+ 11275p +1  11555p +1  11575p -1  11755p -1  11775p +1  11955p +1
+ 11975p -1  12155p -1  12175p +1  12255p +1  12275p -1  12355p -1
+ 12375p +1  12455p +1  12475p -1  12555p -1  12575p +1  12655p +1
+ 12675p -1  12755p -1  12775p +1  13455p +1  13475p -1  14055p -1
+ 14075p +1  14155p +1  14175p -1  14655p -1  14675p +1  14855p +1
+ 14875p -1  15255p -1  15275p +1  15355p +1  15375p -1  15455p -1
+ 15475p +1  15555p +1  15575p -1
+ )
Rpat  pat 0 1k
Ep    sp  cm pat 0 {amp/4}
En    sn  cm pat 0 {-amp/4}
Vofp  so  sp  {vofs/2}
Vofn  sn  sno {vofs/2}
Rsp   so  inp {rsrc}
Rsn   sno inn {rsrc}

* ----------------------------------------------------------------------------
* Slicers at trim code 32
* ----------------------------------------------------------------------------

Xthi  vss vdd vdd thi BUFx2_ASAP7_75t_R
Xtlo  vss vdd vss tlo BUFx2_ASAP7_75t_R
Xse   inp inn clk  tlo tlo tlo tlo tlo thi even evenb vdd vss rx_slicer
Xso   inp inn clkb tlo tlo tlo tlo tlo thi odd  oddb  vdd vss rx_slicer

* ----------------------------------------------------------------------------
* Divider and demux
* ----------------------------------------------------------------------------

Xdiv  clk rst_n div2 div2b div4 div4b vdiv vss rx_divider
Xdmx  even odd clk clkb div2 div2b div4 div4b d0 d1 d2 d3 d4 d5 d6 d7 vdmx vss rx_demux

* ----------------------------------------------------------------------------
* Gearbox load
* ----------------------------------------------------------------------------
* rx_clk1p25 buffer, and 5 fF of route and flop input on every bit

Xrck  vss vdd div4 rxck BUFx4_ASAP7_75t_R
Crck  rxck 0 {10f*cscale}
Cl0   d0 0 {5f*cscale}
Cl1   d1 0 {5f*cscale}
Cl2   d2 0 {5f*cscale}
Cl3   d3 0 {5f*cscale}
Cl4   d4 0 {5f*cscale}
Cl5   d5 0 {5f*cscale}
Cl6   d6 0 {5f*cscale}
Cl7   d7 0 {5f*cscale}

.tran 1p 8.6n 0 2p uic

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Timed cells
* ----------------------------------------------------------------------------
* Every demux flop and the even latch close their master on the rising edge
* of their clock. Setup is taken from the last change of the master's
* inverter output (mb) to the closing edge of ckn, and hold from the rising
* edge of ckp to the next change at the data pin. Groups are 0 even latch,
* 1 even stage 1, 2 odd stage 1, 3 even stage 2, 4 odd stage 2.

set cells = ( xel xe1a xe1b xe1c xo1a xo1b xo1c xe2ea xe2ec xe2eb xe2la xe2lc xe2lb xo2ea xo2ec xo2eb xo2la xo2lc xo2lb )
set dpins = ( xdmx.evd xdmx.evr xdmx.evr xdmx.e1b odd odd xdmx.o1b xdmx.e1e xdmx.e2ea xdmx.e1e xdmx.e1l xdmx.e2la xdmx.e1l xdmx.o1e xdmx.o2ea xdmx.o1e xdmx.o1l xdmx.o2la xdmx.o1l )
set groups = ( 0 1 1 1 2 2 2 3 3 3 3 3 3 4 4 4 4 4 4 )
set periods = ( 200p 400p 400p 400p 400p 400p 400p 800p 800p 800p 800p 800p 800p 800p 800p 800p 800p 800p 800p )
set gnames = ( even_latch even_stage1 odd_stage1 even_stage2 odd_stage2 )
set sizes = ( full small )
set amps = ( 150m 2m )
set slackmin = 1000
set nfigures = 0
set ddmin = 1
set ddmax = 0
set ncells = 19
let tstopv = 8.6n

* ----------------------------------------------------------------------------
* Slicer threshold
* ----------------------------------------------------------------------------
* Both input sizes are centred on the slicers' own threshold at code 32, so
* the 1 mV case shows the slow decision and not the offset. A slicer's
* threshold moves by a few tenths of a mV with its last decision, so each
* slicer is bisected after a one and after a zero, and the centre is the mean
* of the four thresholds. The search is one transient at amp = 0 in steady
* clocking. It stops 150 ps after each slicer's rising clock to read the
* decision, and the next cycle's vofs is altered 50 ps before the next rising
* edge of clk, where the pattern's own edges fall. After two settling cycles
* each step takes four cycles: +cond, a test after a one, -cond, a test after
* a zero. Both slicers see every test, so a test applies the midpoint of the
* wider of the two intervals and narrows every interval that contains it.
* Intervals are 0 even and 1 odd after a one, 2 even and 3 odd after a zero.

let cond = 2m
let window = 1.5m
let steps = 7
let cycles = 2 + 4*steps
let end_time = 200p*cycles + 200p
let lo = vector(4)*0 - window
let hi = vector(4)*0 + window
let value = vector(cycles)*0
let dec_e = vector(cycles)*0
let dec_o = vector(cycles)*0
let bad_conditioning = 0
let k = 0
let phase = 0
let next = 0
let pair = 0
let other = 0
let half = 0
let last = 0
let vm = 0
let read_at = 0
let running = 0

alterparam amp = 0
alterparam vofs = 0
reset
let value[0] = cond
let half = cond/2
alter vofp dc = $&half
alter vofn dc = $&half
while k lt cycles

  * even decision of cycle k
  let read_at = 265p + 200p*k
  if running
    delete all
    stop when time > $&read_at
    resume
  else
    stop when time > $&read_at
    tran 1p $&end_time 0 2p uic
    let running = 1
  end
  let last = length(time) - 1
  let vm = v(vdd)[0]/2
  let dec_e[k] = v(even)[$&last] gt vm

  * input of the next cycle, 50 ps before its even edge
  let next = k + 1
  if next lt cycles
    let phase = next - 2 - 4*floor((next - 2)/4)
    if next lt 2
      let value[next] = -cond
    else
      if phase eq 0
        let value[next] = cond
      end
      if phase eq 2
        let value[next] = -cond
      end
      if (phase eq 1) or (phase eq 3)
        let pair = 2*(phase eq 3)
        let other = pair + 1
        if (hi[pair] - lo[pair]) ge (hi[other] - lo[other])
          let value[next] = (lo[pair] + hi[pair])/2
        else
          let value[next] = (lo[other] + hi[other])/2
        end
      end
    end
    let half = value[next]/2
    alter vofp dc = $&half
    alter vofn dc = $&half
  end

  * odd decision of cycle k, 150 ps after its own edge
  let read_at = 365p + 200p*k
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  let dec_o[k] = v(odd)[$&last] gt vm

  * check a conditioning cycle, narrow the intervals of a test cycle
  let phase = k - 2 - 4*floor((k - 2)/4)
  if k ge 2
    if (phase eq 0) or (phase eq 2)
      if (dec_e[k] ne (value[k] gt 0)) or (dec_o[k] ne (value[k] gt 0))
        let bad_conditioning = bad_conditioning + 1
      end
    else
      let pair = 2*(phase eq 3)
      if (value[k] gt lo[pair]) and (value[k] lt hi[pair])
        if dec_e[k]
          let hi[pair] = value[k]
        else
          let lo[pair] = value[k]
        end
      end
      let pair = pair + 1
      if (value[k] gt lo[pair]) and (value[k] lt hi[pair])
        if dec_o[k]
          let hi[pair] = value[k]
        else
          let lo[pair] = value[k]
        end
      end
    end
  end
  let k = k + 1
end

* The paused transient is left unfinished, and the runs below start anew.
delete all
destroy all
let threshold = (lo + hi)/2
let outside = (lo le -window) or (hi ge window)
let vthr = mean(threshold)
set vofs = "$&vthr"
let slicer_threshold_mv = vthr*1000
let threshold_even_mv = (threshold[0] + threshold[2])/2*1000
let threshold_odd_mv = (threshold[1] + threshold[3])/2*1000
let memory_even_mv = (threshold[0] - threshold[2])*1000
let memory_odd_mv = (threshold[1] - threshold[3])*1000
let search_outside = mean(outside)*length(outside)
let search_bad_conditioning = bad_conditioning
print slicer_threshold_mv threshold_even_mv threshold_odd_mv memory_even_mv memory_odd_mv search_outside search_bad_conditioning

let run = 0
while run lt 2
  let r1 = run + 1
  set r = "$&r1"
  alterparam amp = $amps[$r]
  alterparam vofs = $vofs
  reset
  tran 1p $&tstopv 0 2p uic
  linearize

  let n = length(time)
  let m0 = n - 2
  let m1 = n - 1
  let dt = time[1] - time[0]
  let t0 = time[0,$&m0]
  let vsup = v(vdd)[0]
  let vmid = vsup/2
  let tw0 = 2.4n
  let tw1 = time[$&m1] - 100p

  * slicer activity
  let a = v(even)[0,$&m0] - vmid
  let b = v(even)[1,$&m1] - vmid
  let even_changes_{$sizes[$r]} = mean((a*b) lt 0)*length(a)
  let a = v(odd)[0,$&m0] - vmid
  let b = v(odd)[1,$&m1] - vmid
  let odd_changes_{$sizes[$r]} = mean((a*b) lt 0)*length(a)
  print even_changes_{$sizes[$r]} odd_changes_{$sizes[$r]}

  * ----------------------------------------------------------------------------
  * Setup and hold
  * ----------------------------------------------------------------------------
  * A group whose data never changes in the window prints no figure, and
  * slack_figures counts those printed (20 when both runs are complete).

  let gsu = vector(5)*0 + 1
  let gho = vector(5)*0 + 1
  let c = 1
  while c le $ncells
    set ci = "$&c"
    set cell = xdmx.$cells[$ci]
    let per = $periods[$ci]
    set gg = $groups[$ci]

    let a = v({$cell}.ckn)[0,$&m0] - vmid
    let b = v({$cell}.ckn)[1,$&m1] - vmid
    let tcs = (t0 + dt*a/(a - b + (a eq b)))*((a ge 0) and (b lt 0))
    let a = v({$cell}.ckp)[0,$&m0] - vmid
    let b = v({$cell}.ckp)[1,$&m1] - vmid
    let tch = (t0 + dt*a/(a - b + (a eq b)))*((a lt 0) and (b ge 0))
    let a = v({$cell}.mb)[0,$&m0] - vmid
    let b = v({$cell}.mb)[1,$&m1] - vmid
    let cr = ((a lt 0) and (b ge 0)) or ((a ge 0) and (b lt 0))
    let tmb = (t0 + dt*a/(a - b + (a eq b)))*cr
    let a = v($dpins[$ci])[0,$&m0] - vmid
    let b = v($dpins[$ci])[1,$&m1] - vmid
    let cr = ((a lt 0) and (b ge 0)) or ((a ge 0) and (b lt 0))
    let tdd = (t0 + dt*a/(a - b + (a eq b)))*cr + 1*(cr eq 0)

    let e = tw0
    while e lt tw1 - per
      let es = vecmax(tcs*(tcs ge e)*(tcs lt e + per))
      let eh = vecmax(tch*(tch ge e)*(tch lt e + per))
      if es > 0
        let last = vecmax(tmb*(tmb lt es))
        if last > tw0 - per
          let su = es - last
          if su < gsu[$gg]
            let gsu[$gg] = su
          end
        end
      end
      if eh > 0
        let nxt = vecmin(tdd + 1*(tdd le eh))
        if nxt < 1
          let ho = nxt - eh
          if ho < gho[$gg]
            let gho[$gg] = ho
          end
        end
      end
      let e = e + per
    end
    let c = c + 1
  end

  let gi = 0
  while gi lt 5
    let g1 = gi + 1
    set gj = "$&g1"
    if gsu[gi] < 0.5
      let setup_{$gnames[$gj]}_{$sizes[$r]}_ps = gsu[gi]*1e12
      print setup_{$gnames[$gj]}_{$sizes[$r]}_ps
      let worst = gsu[gi]*1e12
      if worst < $slackmin
        set slackmin = "$&worst"
      end
      let nf = $nfigures + 1
      set nfigures = "$&nf"
    end
    if gho[gi] < 0.5
      let hold_{$gnames[$gj]}_{$sizes[$r]}_ps = gho[gi]*1e12
      print hold_{$gnames[$gj]}_{$sizes[$r]}_ps
      let worst = gho[gi]*1e12
      if worst < $slackmin
        set slackmin = "$&worst"
      end
      let nf = $nfigures + 1
      set nfigures = "$&nf"
    end
    let gi = gi + 1
  end

  * ----------------------------------------------------------------------------
  * Output timing against div4
  * ----------------------------------------------------------------------------
  * Delay runs from each falling edge of div4 to the next change of every
  * output bit. The window around the rising edge is where rx_gearbox samples.

  let a = v(div4)[0,$&m0] - vmid
  let b = v(div4)[1,$&m1] - vmid
  let tdf = (t0 + dt*a/(a - b + (a eq b)))*((a ge 0) and (b lt 0))
  let tdr = (t0 + dt*a/(a - b + (a eq b)))*((a lt 0) and (b ge 0))
  let dmin = 1
  let dmax = 0
  let osu = 1
  let oho = 1
  let i = 0
  while i lt 8
    let a = v(d$&i)[0,$&m0] - vmid
    let b = v(d$&i)[1,$&m1] - vmid
    let cr = ((a lt 0) and (b ge 0)) or ((a ge 0) and (b lt 0))
    let tq = (t0 + dt*a/(a - b + (a eq b)))*cr
    let tqn = tq + 1*(cr eq 0)
    let e = tw0
    while e lt tw1 - 800p
      let ef = vecmax(tdf*(tdf ge e)*(tdf lt e + 800p))
      let er = vecmax(tdr*(tdr ge e)*(tdr lt e + 800p))
      if ef > 0
        let nxt = vecmin(tqn + 1*(tqn le ef))
        if nxt < ef + 400p
          if nxt - ef < dmin
            let dmin = nxt - ef
          end
          if nxt - ef > dmax
            let dmax = nxt - ef
          end
        end
      end
      if er > 0
        let last = vecmax(tq*(tq lt er))
        if last > tw0 - 800p
          if er - last < osu
            let osu = er - last
          end
        end
        let nxt = vecmin(tqn + 1*(tqn le er))
        if nxt < 1
          if nxt - er < oho
            let oho = nxt - er
          end
        end
      end
      let e = e + 800p
    end
    let i = i + 1
  end
  if dmax > 0
    let data_delay_min_{$sizes[$r]}_ps = dmin*1e12
    let data_delay_max_{$sizes[$r]}_ps = dmax*1e12
    let out_setup_{$sizes[$r]}_ps = osu*1e12
    let out_hold_{$sizes[$r]}_ps = oho*1e12
    print data_delay_min_{$sizes[$r]}_ps data_delay_max_{$sizes[$r]}_ps out_setup_{$sizes[$r]}_ps out_hold_{$sizes[$r]}_ps
    if dmin < $ddmin
      set ddmin = "$&dmin"
    end
    if dmax > $ddmax
      set ddmax = "$&dmax"
    end
  end

  * ----------------------------------------------------------------------------
  * Word check
  * ----------------------------------------------------------------------------
  * Words are read at rising edges of div4 and matched against the sent
  * pattern at the one bit offset that fits best. Bit j of the pattern is
  * centred on 115 ps + j*100 ps.

  let nbits = floor((tw1 - 115p)/100p)
  let sent = vector(nbits)
  let j = 0
  while j lt nbits
    let kj = floor((115p + j*100p - time[0])/dt + 0.5)
    let sent[j] = v(pat)[$&kj] gt 0
    let j = j + 1
  end
  let nwords = floor((tw1 - tw0)/800p) - 1
  let got = vector(8*nwords)
  let wr = vector(nwords)
  let w = 0
  let e = tw0
  while w lt nwords
    let er = vecmax(tdr*(tdr ge e)*(tdr lt e + 800p))
    let wr[w] = er
    let ke = floor((er - time[0])/dt + 0.5)
    let i = 0
    while i lt 8
      let gi8 = 8*w + i
      let got[gi8] = v(d$&i)[$&ke] gt vmid
      let i = i + 1
    end
    let w = w + 1
    let e = e + 800p
  end
  let best = 1e9
  let offset = 0
  let o = 0
  let olast = nbits - 8*nwords
  while o le olast
    let oe = o + 8*nwords - 1
    let diff = abs(got - sent[$&o,$&oe])
    let errs = mean(diff)*length(diff)
    if errs < best
      let best = errs
      let offset = o
    end
    let o = o + 1
  end
  let oe = offset + 8*nwords - 1
  let diff = abs(got - sent[$&offset,$&oe])
  let werr = 0
  let w = 0
  while w lt nwords
    let w0 = 8*w
    let w7 = 8*w + 7
    if vecmax(diff[$&w0,$&w7]) > 0.5
      let werr = werr + 1
    end
    let w = w + 1
  end
  let word_errors_{$sizes[$r]} = werr
  let words_{$sizes[$r]} = nwords
  let d0_bit_index_{$sizes[$r]} = offset
  let latency_{$sizes[$r]}_ps = (wr[0] - (115p + offset*100p))*1e12
  print word_errors_{$sizes[$r]} words_{$sizes[$r]} d0_bit_index_{$sizes[$r]} latency_{$sizes[$r]}_ps
  if run < 0.5
    set werrs = "$&werr"
  else
    let wt = werr + $werrs
    set werrs = "$&wt"
  end

  * ----------------------------------------------------------------------------
  * Power and divider phase, full-scale run
  * ----------------------------------------------------------------------------

  if run < 0.5
    let k0 = floor((tw0 - time[0])/dt + 0.5)
    let k1 = floor((tw0 + 4800p - time[0])/dt + 0.5)
    let ivdiv = i(vdiv)
    let ivdmx = i(vdmx)
    let idiv = mean(ivdiv[$&k0,$&k1])
    let idmx = mean(ivdmx[$&k0,$&k1])
    let divider_power_uw = -idiv*vsup*1e6
    let demux_power_uw = -idmx*vsup*1e6
    let divider_current_ua = -idiv*1e6
    let demux_current_ua = -idmx*1e6
    print divider_power_uw demux_power_uw divider_current_ua demux_current_ua
    let a = v(clk)[0,$&m0] - vmid
    let b = v(clk)[1,$&m1] - vmid
    let tck = (t0 + dt*a/(a - b + (a eq b)))*((a lt 0) and (b ge 0))
    let first_div4 = vecmin(tdr + 1*((tdr eq 0) or (tdr lt 650p)))
    let first_clk = vecmin(tck + 1*((tck eq 0) or (tck lt 650p)))
    let div4_first_rise_ps = first_div4*1e12
    let div4_after_clk_ps = (first_div4 - vecmax(tck*(tck lt first_div4)))*1e12
    let div4_rise_clk_edge = floor((first_div4 - first_clk)/200p + 0.5)
    print div4_first_rise_ps div4_after_clk_ps div4_rise_clk_edge
  end

  destroy all
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Summary
* ----------------------------------------------------------------------------

let slack_min_ps = $slackmin
let slack_figures = $nfigures
let data_delay_min_ps = $ddmin*1e12
let data_delay_max_ps = $ddmax*1e12
let word_errors = $werrs

* A threshold search that left its window or lost a conditioning decision
* did not centre the 1 mV case, so the summary is withheld and its rows fail.
if (search_outside gt 0) or (search_bad_conditioning gt 0)
  echo error: threshold search outside its window or a wrong conditioning decision
else
  print slack_min_ps slack_figures data_delay_min_ps data_delay_max_ps word_errors
end
.endc

.end
