* ----------------------------------------------------------------------------
* clk_interp.sp  6-bit current-mode I/Q phase interpolator
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Weight unit
* ----------------------------------------------------------------------------
* One tail of fin fins under each of the four pairs. Rail r carries the bias
* only in quadrant r, and the unit's thermometer bit t switches each tail's
* gate to one of two rails, so exactly one tail of the unit conducts.

.subckt clk_interp_unit srcip srcqp srcin srcqn r0 r1 r2 r3 t tb vdd vss params: fin=1

* tails
MTip  srcip  gip  vss  vss  nmos_lvt l=20n nfin={fin}   $ weight of the unit in fins
MTqp  srcqp  gqp  vss  vss  nmos_lvt l=20n nfin={fin}
MTin  srcin  gin  vss  vss  nmos_lvt l=20n nfin={fin}
MTqn  srcqn  gqn  vss  vss  nmos_lvt l=20n nfin={fin}

* I+ tail: rail 0 before the unit moves, rail 3 after
MSip0n r0  tb  gip  vss  nmos_lvt l=20n nfin=1   $ the pmos carries the bias level, so it is the wider
MSip0p r0  t   gip  vdd  pmos_slvt l=20n nfin=2   $ SLVT: the bias level is near 0.4 V at ss
MSip3n r3  t   gip  vss  nmos_lvt l=20n nfin=1
MSip3p r3  tb  gip  vdd  pmos_slvt l=20n nfin=2

* Q+ tail: rail 1 before, rail 0 after
MSqp1n r1  tb  gqp  vss  nmos_lvt l=20n nfin=1
MSqp1p r1  t   gqp  vdd  pmos_slvt l=20n nfin=2
MSqp0n r0  t   gqp  vss  nmos_lvt l=20n nfin=1
MSqp0p r0  tb  gqp  vdd  pmos_slvt l=20n nfin=2

* I- tail: rail 2 before, rail 1 after
MSin2n r2  tb  gin  vss  nmos_lvt l=20n nfin=1
MSin2p r2  t   gin  vdd  pmos_slvt l=20n nfin=2
MSin1n r1  t   gin  vss  nmos_lvt l=20n nfin=1
MSin1p r1  tb  gin  vdd  pmos_slvt l=20n nfin=2

* Q- tail: rail 3 before, rail 2 after
MSqn3n r3  tb  gqn  vss  nmos_lvt l=20n nfin=1
MSqn3p r3  t   gqn  vdd  pmos_slvt l=20n nfin=2
MSqn2n r2  t   gqn  vss  nmos_lvt l=20n nfin=1
MSqn2p r2  tb  gqn  vdd  pmos_slvt l=20n nfin=2

Cw_gip  gip  vss  {0.15f*wire_scale*cscale}
Cw_gqp  gqp  vss  {0.15f*wire_scale*cscale}
Cw_gin  gin  vss  {0.15f*wire_scale*cscale}
Cw_gqn  gqn  vss  {0.15f*wire_scale*cscale}

.ends clk_interp_unit

* ----------------------------------------------------------------------------
* Interpolator
* ----------------------------------------------------------------------------

.subckt clk_interp ip in qp qn code0 code1 code2 code3 code4 code5 outp outn nbias vdd vss

* ----------------------------------------------------------------------------
* Loads and output shaping
* ----------------------------------------------------------------------------
Rlp   vdd   outp  {400*rscale}   $ swing about 0.3 V single-ended at full tail current
Rln   vdd   outn  {400*rscale}
Clp   outp  vss   {40f*cscale}   $ pole near the clock rate keeps the summed edges sine-like
Cln   outn  vss   {40f*cscale}

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* Each phase drives two pairs with crossed drains. The spine reaches every
* gate directly, and the tails alone decide which pair carries the weight.
MIp1  outn  ip    srcip  vss  nmos_slvt l=20n nfin=24   $ low current density keeps the source node above the tails
MIp2  outp  in    srcip  vss  nmos_slvt l=20n nfin=24
MIn1  outp  ip    srcin  vss  nmos_slvt l=20n nfin=24   $ crossed drains give -I
MIn2  outn  in    srcin  vss  nmos_slvt l=20n nfin=24
MQp1  outn  qp    srcqp  vss  nmos_slvt l=20n nfin=24
MQp2  outp  qn    srcqp  vss  nmos_slvt l=20n nfin=24
MQn1  outp  qp    srcqn  vss  nmos_slvt l=20n nfin=24   $ crossed drains give -Q
MQn2  outn  qn    srcqn  vss  nmos_slvt l=20n nfin=24

* ----------------------------------------------------------------------------
* Tail bias at half density
* ----------------------------------------------------------------------------
* The tails run at half the current a fin that nbias sets, so the weights
* step in half the current of a kit fin, and the tails saturate at a lower
* drain voltage where the pair source nodes sit near 0.15 V at ss. The bias
* diode carries four nbias fins of current, so a quadrant change that charges
* every tail gate from nbf pulls it down little and it recovers within a few
* periods.
MBr   bpd   nbias  vss  vss  nmos_lvt l=20n nfin=4   $ four nbias fins, 100 uA
MBpd  bpd   bpd    vdd  vdd  pmos_lvt l=20n nfin=16
MBpm  nbh   bpd    vdd  vdd  pmos_lvt l=20n nfin=16
MBd   nbh   nbh    vss  vss  nmos_lvt l=20n nfin=8   $ eight fins share the 100 uA
Cw_bpd  bpd  vss  {0.15f*wire_scale*cscale}
Cw_nbh  nbh  vss  {0.15f*wire_scale*cscale}

* ----------------------------------------------------------------------------
* Quadrant rails
* ----------------------------------------------------------------------------
* Quadrant 2*code5 + code4 runs from I to Q, Q to -I, -I to -Q and -Q to I.
* Rail r carries the filtered bias in quadrant r and sits at ground otherwise.
Rbf   nbh   nbf   {200*rscale}   $ isolates the bias diode from tail kickback
Cbf   nbf   vss   {2p*cscale}    $ a quadrant change charges every tail gate from here

Xc4b  vss vdd code4 c4b INVxp33_ASAP7_75t_R   $ static select, smallest cells
Xc5b  vss vdd code5 c5b INVxp33_ASAP7_75t_R
Xq0   vss vdd code4 code5 q0 NOR2xp33_ASAP7_75t_R
Xq1   vss vdd c4b code5 q1 NOR2xp33_ASAP7_75t_R
Xq2   vss vdd code4 c5b q2 NOR2xp33_ASAP7_75t_R
Xq3   vss vdd c4b c5b q3 NOR2xp33_ASAP7_75t_R
Xq0b  vss vdd q0 q0b INVxp33_ASAP7_75t_R
Xq1b  vss vdd q1 q1b INVxp33_ASAP7_75t_R
Xq2b  vss vdd q2 q2b INVxp33_ASAP7_75t_R
Xq3b  vss vdd q3 q3b INVxp33_ASAP7_75t_R

MR0n  nbf  q0   r0   vss  nmos_slvt l=20n nfin=2   $ little overdrive at the bias level, and the rail must settle within a period
MR0p  nbf  q0b  r0   vdd  pmos_slvt l=20n nfin=4   $ SLVT for the same reason as the unit switches
MR0z  r0   q0b  vss  vss  nmos_lvt l=20n nfin=1   $ holds the idle rail at ground
MR1n  nbf  q1   r1   vss  nmos_slvt l=20n nfin=2
MR1p  nbf  q1b  r1   vdd  pmos_slvt l=20n nfin=4
MR1z  r1   q1b  vss  vss  nmos_lvt l=20n nfin=1
MR2n  nbf  q2   r2   vss  nmos_slvt l=20n nfin=2
MR2p  nbf  q2b  r2   vdd  pmos_slvt l=20n nfin=4
MR2z  r2   q2b  vss  vss  nmos_lvt l=20n nfin=1
MR3n  nbf  q3   r3   vss  nmos_slvt l=20n nfin=2
MR3p  nbf  q3b  r3   vdd  pmos_slvt l=20n nfin=4
MR3z  r3   q3b  vss  vss  nmos_lvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Weight thermometer
* ----------------------------------------------------------------------------
* t(m) = [code3:0 >= m] for m = 1..15, built as H(h+1) | (H(h) & L(l)) with
* m = 4h + l. Each stage gives the complement first.
Xh1b  vss vdd code3 code2 h1b NOR2xp33_ASAP7_75t_R
Xh1   vss vdd h1b h1 INVxp33_ASAP7_75t_R
Xh2b  vss vdd code3 h2b INVxp33_ASAP7_75t_R
Xh3b  vss vdd code3 code2 h3b NAND2xp33_ASAP7_75t_R
Xh3   vss vdd h3b h3 INVxp33_ASAP7_75t_R
Xl1b  vss vdd code1 code0 l1b NOR2xp33_ASAP7_75t_R
Xl1   vss vdd l1b l1 INVxp33_ASAP7_75t_R
Xl3b  vss vdd code1 code0 l3b NAND2xp33_ASAP7_75t_R
Xl3   vss vdd l3b l3 INVxp33_ASAP7_75t_R
Xt1b  vss vdd h1 l1 t1b NOR2xp33_ASAP7_75t_R
Xt1   vss vdd t1b t1 INVxp33_ASAP7_75t_R
Xt2b  vss vdd h1 code1 t2b NOR2xp33_ASAP7_75t_R
Xt2   vss vdd t2b t2 INVxp33_ASAP7_75t_R
Xt3b  vss vdd h1 l3 t3b NOR2xp33_ASAP7_75t_R
Xt3   vss vdd t3b t3 INVxp33_ASAP7_75t_R
Xt5b  vss vdd h1 l1 code3 t5b AOI21xp33_ASAP7_75t_R
Xt5   vss vdd t5b t5 INVxp33_ASAP7_75t_R
Xt6b  vss vdd h1 code1 code3 t6b AOI21xp33_ASAP7_75t_R
Xt6   vss vdd t6b t6 INVxp33_ASAP7_75t_R
Xt7b  vss vdd h1 l3 code3 t7b AOI21xp33_ASAP7_75t_R
Xt7   vss vdd t7b t7 INVxp33_ASAP7_75t_R
Xt9b  vss vdd code3 l1 h3 t9b AOI21xp33_ASAP7_75t_R
Xt9   vss vdd t9b t9 INVxp33_ASAP7_75t_R
Xt10b vss vdd code3 code1 h3 t10b AOI21xp33_ASAP7_75t_R
Xt10  vss vdd t10b t10 INVxp33_ASAP7_75t_R
Xt11b vss vdd code3 l3 h3 t11b AOI21xp33_ASAP7_75t_R
Xt11  vss vdd t11b t11 INVxp33_ASAP7_75t_R
Xt13b vss vdd h3 l1 t13b NAND2xp33_ASAP7_75t_R
Xt13  vss vdd t13b t13 INVxp33_ASAP7_75t_R
Xt14b vss vdd h3 code1 t14b NAND2xp33_ASAP7_75t_R
Xt14  vss vdd t14b t14 INVxp33_ASAP7_75t_R
Xt15b vss vdd h3 l3 t15b NAND2xp33_ASAP7_75t_R
Xt15  vss vdd t15b t15 INVxp33_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Weighted tails
* ----------------------------------------------------------------------------
* Unit j moves to the next phase once code3:0 > j. The sizes are fitted to
* the phase of the converter's clock at tt, ss and ff together, in fins of
* about 12 uA.
XU0   srcip srcqp srcin srcqn r0 r1 r2 r3 t1    t1b  vdd vss clk_interp_unit fin=5
XU1   srcip srcqp srcin srcqn r0 r1 r2 r3 t2    t2b  vdd vss clk_interp_unit fin=1
XU2   srcip srcqp srcin srcqn r0 r1 r2 r3 t3    t3b  vdd vss clk_interp_unit fin=4
XU3   srcip srcqp srcin srcqn r0 r1 r2 r3 h1    h1b  vdd vss clk_interp_unit fin=4
XU4   srcip srcqp srcin srcqn r0 r1 r2 r3 t5    t5b  vdd vss clk_interp_unit fin=2
XU5   srcip srcqp srcin srcqn r0 r1 r2 r3 t6    t6b  vdd vss clk_interp_unit fin=4
XU6   srcip srcqp srcin srcqn r0 r1 r2 r3 t7    t7b  vdd vss clk_interp_unit fin=4
XU7   srcip srcqp srcin srcqn r0 r1 r2 r3 code3 h2b  vdd vss clk_interp_unit fin=5
XU8   srcip srcqp srcin srcqn r0 r1 r2 r3 t9    t9b  vdd vss clk_interp_unit fin=7
XU9   srcip srcqp srcin srcqn r0 r1 r2 r3 t10   t10b vdd vss clk_interp_unit fin=7
XU10  srcip srcqp srcin srcqn r0 r1 r2 r3 t11   t11b vdd vss clk_interp_unit fin=8
XU11  srcip srcqp srcin srcqn r0 r1 r2 r3 h3    h3b  vdd vss clk_interp_unit fin=4
XU12  srcip srcqp srcin srcqn r0 r1 r2 r3 t13   t13b vdd vss clk_interp_unit fin=8
XU13  srcip srcqp srcin srcqn r0 r1 r2 r3 t14   t14b vdd vss clk_interp_unit fin=6
XU14  srcip srcqp srcin srcqn r0 r1 r2 r3 t15   t15b vdd vss clk_interp_unit fin=7

* The last unit never moves within a quadrant, so its tails sit on the rails.
MT15ip srcip  r0  vss  vss  nmos_lvt l=20n nfin=4
MT15qp srcqp  r1  vss  vss  nmos_lvt l=20n nfin=4
MT15in srcin  r2  vss  vss  nmos_lvt l=20n nfin=4
MT15qn srcqn  r3  vss  vss  nmos_lvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Keep-alive tails
* ----------------------------------------------------------------------------
* A pair with no weight would leave its source node floating, and the input
* swing would then pump it up over hundreds of ps, which moves the phase long
* after a quadrant change. Each pair therefore carries one fin at every code.
* The I+ and I- bleeds cancel at the crossed drains, as do the Q ones.
MKip  srcip  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKin  srcin  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKqp  srcqp  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKqn  srcqn  nbf  vss  vss  nmos_lvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_outp   outp   vss  {0.15f*wire_scale*cscale}
Cw_outn   outn   vss  {0.15f*wire_scale*cscale}
Cw_srcip  srcip  vss  {0.15f*wire_scale*cscale}
Cw_srcin  srcin  vss  {0.15f*wire_scale*cscale}
Cw_srcqp  srcqp  vss  {0.15f*wire_scale*cscale}
Cw_srcqn  srcqn  vss  {0.15f*wire_scale*cscale}
Cw_nbf    nbf    vss  {0.15f*wire_scale*cscale}
Cw_r0     r0     vss  {0.15f*wire_scale*cscale}
Cw_r1     r1     vss  {0.15f*wire_scale*cscale}
Cw_r2     r2     vss  {0.15f*wire_scale*cscale}
Cw_r3     r3     vss  {0.15f*wire_scale*cscale}
Cw_c4b    c4b    vss  {0.15f*wire_scale*cscale}
Cw_c5b    c5b    vss  {0.15f*wire_scale*cscale}
Cw_q0     q0     vss  {0.15f*wire_scale*cscale}
Cw_q1     q1     vss  {0.15f*wire_scale*cscale}
Cw_q2     q2     vss  {0.15f*wire_scale*cscale}
Cw_q3     q3     vss  {0.15f*wire_scale*cscale}
Cw_q0b    q0b    vss  {0.15f*wire_scale*cscale}
Cw_q1b    q1b    vss  {0.15f*wire_scale*cscale}
Cw_q2b    q2b    vss  {0.15f*wire_scale*cscale}
Cw_q3b    q3b    vss  {0.15f*wire_scale*cscale}
Cw_h1b    h1b    vss  {0.15f*wire_scale*cscale}
Cw_h1     h1     vss  {0.15f*wire_scale*cscale}
Cw_h2b    h2b    vss  {0.15f*wire_scale*cscale}
Cw_h3b    h3b    vss  {0.15f*wire_scale*cscale}
Cw_h3     h3     vss  {0.15f*wire_scale*cscale}
Cw_l1b    l1b    vss  {0.15f*wire_scale*cscale}
Cw_l1     l1     vss  {0.15f*wire_scale*cscale}
Cw_l3b    l3b    vss  {0.15f*wire_scale*cscale}
Cw_l3     l3     vss  {0.15f*wire_scale*cscale}
Cw_t1     t1     vss  {0.15f*wire_scale*cscale}
Cw_t1b    t1b    vss  {0.15f*wire_scale*cscale}
Cw_t2     t2     vss  {0.15f*wire_scale*cscale}
Cw_t2b    t2b    vss  {0.15f*wire_scale*cscale}
Cw_t3     t3     vss  {0.15f*wire_scale*cscale}
Cw_t3b    t3b    vss  {0.15f*wire_scale*cscale}
Cw_t5     t5     vss  {0.15f*wire_scale*cscale}
Cw_t5b    t5b    vss  {0.15f*wire_scale*cscale}
Cw_t6     t6     vss  {0.15f*wire_scale*cscale}
Cw_t6b    t6b    vss  {0.15f*wire_scale*cscale}
Cw_t7     t7     vss  {0.15f*wire_scale*cscale}
Cw_t7b    t7b    vss  {0.15f*wire_scale*cscale}
Cw_t9     t9     vss  {0.15f*wire_scale*cscale}
Cw_t9b    t9b    vss  {0.15f*wire_scale*cscale}
Cw_t10    t10    vss  {0.15f*wire_scale*cscale}
Cw_t10b   t10b   vss  {0.15f*wire_scale*cscale}
Cw_t11    t11    vss  {0.15f*wire_scale*cscale}
Cw_t11b   t11b   vss  {0.15f*wire_scale*cscale}
Cw_t13    t13    vss  {0.15f*wire_scale*cscale}
Cw_t13b   t13b   vss  {0.15f*wire_scale*cscale}
Cw_t14    t14    vss  {0.15f*wire_scale*cscale}
Cw_t14b   t14b   vss  {0.15f*wire_scale*cscale}
Cw_t15    t15    vss  {0.15f*wire_scale*cscale}
Cw_t15b   t15b   vss  {0.15f*wire_scale*cscale}

.ends clk_interp
