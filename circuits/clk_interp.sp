* ----------------------------------------------------------------------------
* clk_interp.sp  6-bit current-mode I/Q phase interpolator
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
* The polarity of each family is swapped at the gates, so one pair per family
* carries that family's whole weight.
MI1   outn  gip   srci  vss  nmos_slvt l=20n nfin=24   $ low current density keeps the source node above the tails
MI2   outp  gin   srci  vss  nmos_slvt l=20n nfin=24
MQ1   outn  gqp   srcq  vss  nmos_slvt l=20n nfin=24
MQ2   outp  gqn   srcq  vss  nmos_slvt l=20n nfin=24

* ----------------------------------------------------------------------------
* Polarity swap
* ----------------------------------------------------------------------------
* sI and sQ high invert the I and Q families. A pmos carries most of the
* signal, since the nmos has little overdrive at the input common mode.
MSI1n ip     sib    gip    vss  nmos_slvt l=20n nfin=2   $ 1.3 kohm into a 1.3 fF gate keeps the added delay near 2 ps
MSI1p ip     si     gip    vdd  pmos_slvt l=20n nfin=4
MSI2n in     sib    gin    vss  nmos_slvt l=20n nfin=2
MSI2p in     si     gin    vdd  pmos_slvt l=20n nfin=4
MSI3n in     si     gip    vss  nmos_slvt l=20n nfin=2
MSI3p in     sib    gip    vdd  pmos_slvt l=20n nfin=4
MSI4n ip     si     gin    vss  nmos_slvt l=20n nfin=2
MSI4p ip     sib    gin    vdd  pmos_slvt l=20n nfin=4
MSQ1n qp     sqb    gqp    vss  nmos_slvt l=20n nfin=2
MSQ1p qp     sq     gqp    vdd  pmos_slvt l=20n nfin=4
MSQ2n qn     sqb    gqn    vss  nmos_slvt l=20n nfin=2
MSQ2p qn     sq     gqn    vdd  pmos_slvt l=20n nfin=4
MSQ3n qn     sq     gqp    vss  nmos_slvt l=20n nfin=2
MSQ3p qn     sqb    gqp    vdd  pmos_slvt l=20n nfin=4
MSQ4n qp     sq     gqn    vss  nmos_slvt l=20n nfin=2
MSQ4p qp     sqb    gqn    vdd  pmos_slvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Quadrant decode
* ----------------------------------------------------------------------------
* quadrant q = 2*code5 + code4: I family inverted for q = 1, 2 and Q for q = 2, 3
Xq0b vss vdd code4 q0b INVxp33_ASAP7_75t_R   $ static select, smallest cell
Xq1b vss vdd code5 sqb INVxp33_ASAP7_75t_R
MXA1n si  q0b  code5 vss nmos_lvt l=20n nfin=1   $ static pass-gate XOR, no speed needed
MXA1p si  code4 code5 vdd pmos_lvt l=20n nfin=1
MXA2n si  code4 sqb  vss nmos_lvt l=20n nfin=1
MXA2p si  q0b  sqb   vdd pmos_lvt l=20n nfin=1
Xsib vss vdd si sib INVxp33_ASAP7_75t_R
Xsq vss vdd code5 sq BUFx2_ASAP7_75t_R   $ drives the four Q swap gates

* ----------------------------------------------------------------------------
* Bias rails
* ----------------------------------------------------------------------------
* rail0 carries the bias in even quadrants and rail1 in odd ones. Every tail
* gate is a static switch onto one rail, so no switch sits in a signal path.
Rbf   nbias nbf   {2k*rscale}   $ isolates the shared bias net from tail kickback
Cbf   nbf   vss   {100f*cscale}
MR0bn nbf    q0b    rail0  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MR0bp nbf    code4  rail0  vdd  pmos_lvt l=20n nfin=1
MR0z  rail0 code4 vss  vss  nmos_lvt l=20n nfin=1   $ holds the idle rail at ground
MR1bn nbf    code4  rail1  vss  nmos_lvt l=20n nfin=1
MR1bp nbf    q0b    rail1  vdd  pmos_lvt l=20n nfin=1
MR1z  rail1 q0b   vss  vss  nmos_lvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Weight thermometer
* ----------------------------------------------------------------------------
* t(m) = [code3:0 >= m] for m = 1..15, built as H(h+1) | (H(h) & L(l)) with
* m = 4h + l. Each stage gives the complement first.
Xh1b vss vdd code3 code2 h1b NOR2xp33_ASAP7_75t_R
Xh1 vss vdd h1b h1 INVxp33_ASAP7_75t_R
Xh2b vss vdd code3 h2b INVxp33_ASAP7_75t_R
Xh3b vss vdd code3 code2 h3b NAND2xp33_ASAP7_75t_R
Xh3 vss vdd h3b h3 INVxp33_ASAP7_75t_R
Xl1b vss vdd code1 code0 l1b NOR2xp33_ASAP7_75t_R
Xl1 vss vdd l1b l1 INVxp33_ASAP7_75t_R
Xl3b vss vdd code1 code0 l3b NAND2xp33_ASAP7_75t_R
Xl3 vss vdd l3b l3 INVxp33_ASAP7_75t_R
Xt1b vss vdd h1 l1 t1b NOR2xp33_ASAP7_75t_R
Xt1 vss vdd t1b t1 INVxp33_ASAP7_75t_R
Xt2b vss vdd h1 code1 t2b NOR2xp33_ASAP7_75t_R
Xt2 vss vdd t2b t2 INVxp33_ASAP7_75t_R
Xt3b vss vdd h1 l3 t3b NOR2xp33_ASAP7_75t_R
Xt3 vss vdd t3b t3 INVxp33_ASAP7_75t_R
Xt5b vss vdd h1 l1 code3 t5b AOI21xp33_ASAP7_75t_R
Xt5 vss vdd t5b t5 INVxp33_ASAP7_75t_R
Xt6b vss vdd h1 code1 code3 t6b AOI21xp33_ASAP7_75t_R
Xt6 vss vdd t6b t6 INVxp33_ASAP7_75t_R
Xt7b vss vdd h1 l3 code3 t7b AOI21xp33_ASAP7_75t_R
Xt7 vss vdd t7b t7 INVxp33_ASAP7_75t_R
Xt9b vss vdd code3 l1 h3 t9b AOI21xp33_ASAP7_75t_R
Xt9 vss vdd t9b t9 INVxp33_ASAP7_75t_R
Xt10b vss vdd code3 code1 h3 t10b AOI21xp33_ASAP7_75t_R
Xt10 vss vdd t10b t10 INVxp33_ASAP7_75t_R
Xt11b vss vdd code3 l3 h3 t11b AOI21xp33_ASAP7_75t_R
Xt11 vss vdd t11b t11 INVxp33_ASAP7_75t_R
Xt13b vss vdd h3 l1 t13b NAND2xp33_ASAP7_75t_R
Xt13 vss vdd t13b t13 INVxp33_ASAP7_75t_R
Xt14b vss vdd h3 code1 t14b NAND2xp33_ASAP7_75t_R
Xt14 vss vdd t14b t14 INVxp33_ASAP7_75t_R
Xt15b vss vdd h3 l3 t15b NAND2xp33_ASAP7_75t_R
Xt15 vss vdd t15b t15 INVxp33_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Weighted tails
* ----------------------------------------------------------------------------
* Unit j goes to the next phase when code3:0 > j. Unequal units give equal
* phase steps.
* nbias sets 25 uA a fin; about 17 uA a fin flows at the pair source voltage.
* The sizes were fitted to simulated phase, since the lightly loaded pair
* moves the phase about twice as far per fin as the sine model predicts.

* unit 0, 1 fins
MTI0   srci  gti0   vss  vss  nmos_lvt l=20n nfin=1   $ 1 fin fitted for a 3.1 ps phase step at weight step 0
MTQ0   srcq  gtq0   vss  vss  nmos_lvt l=20n nfin=1
MUI0an rail0  t1b    gti0   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI0ap rail0  t1     gti0   vdd  pmos_lvt l=20n nfin=1
MUI0bn rail1  t1     gti0   vss  nmos_lvt l=20n nfin=1
MUI0bp rail1  t1b    gti0   vdd  pmos_lvt l=20n nfin=1
MUQ0an rail1  t1b    gtq0   vss  nmos_lvt l=20n nfin=1
MUQ0ap rail1  t1     gtq0   vdd  pmos_lvt l=20n nfin=1
MUQ0bn rail0  t1     gtq0   vss  nmos_lvt l=20n nfin=1
MUQ0bp rail0  t1b    gtq0   vdd  pmos_lvt l=20n nfin=1

* unit 1, 1 fins
MTI1   srci  gti1   vss  vss  nmos_lvt l=20n nfin=1   $ 1 fin fitted for a 3.1 ps phase step at weight step 1
MTQ1   srcq  gtq1   vss  vss  nmos_lvt l=20n nfin=1
MUI1an rail0  t2b    gti1   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI1ap rail0  t2     gti1   vdd  pmos_lvt l=20n nfin=1
MUI1bn rail1  t2     gti1   vss  nmos_lvt l=20n nfin=1
MUI1bp rail1  t2b    gti1   vdd  pmos_lvt l=20n nfin=1
MUQ1an rail1  t2b    gtq1   vss  nmos_lvt l=20n nfin=1
MUQ1ap rail1  t2     gtq1   vdd  pmos_lvt l=20n nfin=1
MUQ1bn rail0  t2     gtq1   vss  nmos_lvt l=20n nfin=1
MUQ1bp rail0  t2b    gtq1   vdd  pmos_lvt l=20n nfin=1

* unit 2, 2 fins
MTI2   srci  gti2   vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 2
MTQ2   srcq  gtq2   vss  vss  nmos_lvt l=20n nfin=2
MUI2an rail0  t3b    gti2   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI2ap rail0  t3     gti2   vdd  pmos_lvt l=20n nfin=1
MUI2bn rail1  t3     gti2   vss  nmos_lvt l=20n nfin=1
MUI2bp rail1  t3b    gti2   vdd  pmos_lvt l=20n nfin=1
MUQ2an rail1  t3b    gtq2   vss  nmos_lvt l=20n nfin=1
MUQ2ap rail1  t3     gtq2   vdd  pmos_lvt l=20n nfin=1
MUQ2bn rail0  t3     gtq2   vss  nmos_lvt l=20n nfin=1
MUQ2bp rail0  t3b    gtq2   vdd  pmos_lvt l=20n nfin=1

* unit 3, 2 fins
MTI3   srci  gti3   vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 3
MTQ3   srcq  gtq3   vss  vss  nmos_lvt l=20n nfin=2
MUI3an rail0  h1b    gti3   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI3ap rail0  h1     gti3   vdd  pmos_lvt l=20n nfin=1
MUI3bn rail1  h1     gti3   vss  nmos_lvt l=20n nfin=1
MUI3bp rail1  h1b    gti3   vdd  pmos_lvt l=20n nfin=1
MUQ3an rail1  h1b    gtq3   vss  nmos_lvt l=20n nfin=1
MUQ3ap rail1  h1     gtq3   vdd  pmos_lvt l=20n nfin=1
MUQ3bn rail0  h1     gtq3   vss  nmos_lvt l=20n nfin=1
MUQ3bp rail0  h1b    gtq3   vdd  pmos_lvt l=20n nfin=1

* unit 4, 2 fins
MTI4   srci  gti4   vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 4
MTQ4   srcq  gtq4   vss  vss  nmos_lvt l=20n nfin=2
MUI4an rail0  t5b    gti4   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI4ap rail0  t5     gti4   vdd  pmos_lvt l=20n nfin=1
MUI4bn rail1  t5     gti4   vss  nmos_lvt l=20n nfin=1
MUI4bp rail1  t5b    gti4   vdd  pmos_lvt l=20n nfin=1
MUQ4an rail1  t5b    gtq4   vss  nmos_lvt l=20n nfin=1
MUQ4ap rail1  t5     gtq4   vdd  pmos_lvt l=20n nfin=1
MUQ4bn rail0  t5     gtq4   vss  nmos_lvt l=20n nfin=1
MUQ4bp rail0  t5b    gtq4   vdd  pmos_lvt l=20n nfin=1

* unit 5, 3 fins
MTI5   srci  gti5   vss  vss  nmos_lvt l=20n nfin=3   $ 3 fins fitted for a 3.1 ps phase step at weight step 5
MTQ5   srcq  gtq5   vss  vss  nmos_lvt l=20n nfin=3
MUI5an rail0  t6b    gti5   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI5ap rail0  t6     gti5   vdd  pmos_lvt l=20n nfin=1
MUI5bn rail1  t6     gti5   vss  nmos_lvt l=20n nfin=1
MUI5bp rail1  t6b    gti5   vdd  pmos_lvt l=20n nfin=1
MUQ5an rail1  t6b    gtq5   vss  nmos_lvt l=20n nfin=1
MUQ5ap rail1  t6     gtq5   vdd  pmos_lvt l=20n nfin=1
MUQ5bn rail0  t6     gtq5   vss  nmos_lvt l=20n nfin=1
MUQ5bp rail0  t6b    gtq5   vdd  pmos_lvt l=20n nfin=1

* unit 6, 4 fins
MTI6   srci  gti6   vss  vss  nmos_lvt l=20n nfin=4   $ 4 fins fitted for a 3.1 ps phase step at weight step 6
MTQ6   srcq  gtq6   vss  vss  nmos_lvt l=20n nfin=4
MUI6an rail0  t7b    gti6   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI6ap rail0  t7     gti6   vdd  pmos_lvt l=20n nfin=1
MUI6bn rail1  t7     gti6   vss  nmos_lvt l=20n nfin=1
MUI6bp rail1  t7b    gti6   vdd  pmos_lvt l=20n nfin=1
MUQ6an rail1  t7b    gtq6   vss  nmos_lvt l=20n nfin=1
MUQ6ap rail1  t7     gtq6   vdd  pmos_lvt l=20n nfin=1
MUQ6bn rail0  t7     gtq6   vss  nmos_lvt l=20n nfin=1
MUQ6bp rail0  t7b    gtq6   vdd  pmos_lvt l=20n nfin=1

* unit 7, 4 fins
MTI7   srci  gti7   vss  vss  nmos_lvt l=20n nfin=4   $ 4 fins fitted for a 3.1 ps phase step at weight step 7
MTQ7   srcq  gtq7   vss  vss  nmos_lvt l=20n nfin=4
MUI7an rail0  h2b    gti7   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI7ap rail0  code3  gti7   vdd  pmos_lvt l=20n nfin=1
MUI7bn rail1  code3  gti7   vss  nmos_lvt l=20n nfin=1
MUI7bp rail1  h2b    gti7   vdd  pmos_lvt l=20n nfin=1
MUQ7an rail1  h2b    gtq7   vss  nmos_lvt l=20n nfin=1
MUQ7ap rail1  code3  gtq7   vdd  pmos_lvt l=20n nfin=1
MUQ7bn rail0  code3  gtq7   vss  nmos_lvt l=20n nfin=1
MUQ7bp rail0  h2b    gtq7   vdd  pmos_lvt l=20n nfin=1

* unit 8, 4 fins
MTI8   srci  gti8   vss  vss  nmos_lvt l=20n nfin=4   $ 4 fins fitted for a 3.1 ps phase step at weight step 8
MTQ8   srcq  gtq8   vss  vss  nmos_lvt l=20n nfin=4
MUI8an rail0  t9b    gti8   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI8ap rail0  t9     gti8   vdd  pmos_lvt l=20n nfin=1
MUI8bn rail1  t9     gti8   vss  nmos_lvt l=20n nfin=1
MUI8bp rail1  t9b    gti8   vdd  pmos_lvt l=20n nfin=1
MUQ8an rail1  t9b    gtq8   vss  nmos_lvt l=20n nfin=1
MUQ8ap rail1  t9     gtq8   vdd  pmos_lvt l=20n nfin=1
MUQ8bn rail0  t9     gtq8   vss  nmos_lvt l=20n nfin=1
MUQ8bp rail0  t9b    gtq8   vdd  pmos_lvt l=20n nfin=1

* unit 9, 3 fins
MTI9   srci  gti9   vss  vss  nmos_lvt l=20n nfin=3   $ 3 fins fitted for a 3.1 ps phase step at weight step 9
MTQ9   srcq  gtq9   vss  vss  nmos_lvt l=20n nfin=3
MUI9an rail0  t10b   gti9   vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI9ap rail0  t10    gti9   vdd  pmos_lvt l=20n nfin=1
MUI9bn rail1  t10    gti9   vss  nmos_lvt l=20n nfin=1
MUI9bp rail1  t10b   gti9   vdd  pmos_lvt l=20n nfin=1
MUQ9an rail1  t10b   gtq9   vss  nmos_lvt l=20n nfin=1
MUQ9ap rail1  t10    gtq9   vdd  pmos_lvt l=20n nfin=1
MUQ9bn rail0  t10    gtq9   vss  nmos_lvt l=20n nfin=1
MUQ9bp rail0  t10b   gtq9   vdd  pmos_lvt l=20n nfin=1

* unit 10, 2 fins
MTI10  srci  gti10  vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 10
MTQ10  srcq  gtq10  vss  vss  nmos_lvt l=20n nfin=2
MUI10an rail0  t11b   gti10  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI10ap rail0  t11    gti10  vdd  pmos_lvt l=20n nfin=1
MUI10bn rail1  t11    gti10  vss  nmos_lvt l=20n nfin=1
MUI10bp rail1  t11b   gti10  vdd  pmos_lvt l=20n nfin=1
MUQ10an rail1  t11b   gtq10  vss  nmos_lvt l=20n nfin=1
MUQ10ap rail1  t11    gtq10  vdd  pmos_lvt l=20n nfin=1
MUQ10bn rail0  t11    gtq10  vss  nmos_lvt l=20n nfin=1
MUQ10bp rail0  t11b   gtq10  vdd  pmos_lvt l=20n nfin=1

* unit 11, 2 fins
MTI11  srci  gti11  vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 11
MTQ11  srcq  gtq11  vss  vss  nmos_lvt l=20n nfin=2
MUI11an rail0  h3b    gti11  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI11ap rail0  h3     gti11  vdd  pmos_lvt l=20n nfin=1
MUI11bn rail1  h3     gti11  vss  nmos_lvt l=20n nfin=1
MUI11bp rail1  h3b    gti11  vdd  pmos_lvt l=20n nfin=1
MUQ11an rail1  h3b    gtq11  vss  nmos_lvt l=20n nfin=1
MUQ11ap rail1  h3     gtq11  vdd  pmos_lvt l=20n nfin=1
MUQ11bn rail0  h3     gtq11  vss  nmos_lvt l=20n nfin=1
MUQ11bp rail0  h3b    gtq11  vdd  pmos_lvt l=20n nfin=1

* unit 12, 2 fins
MTI12  srci  gti12  vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 12
MTQ12  srcq  gtq12  vss  vss  nmos_lvt l=20n nfin=2
MUI12an rail0  t13b   gti12  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI12ap rail0  t13    gti12  vdd  pmos_lvt l=20n nfin=1
MUI12bn rail1  t13    gti12  vss  nmos_lvt l=20n nfin=1
MUI12bp rail1  t13b   gti12  vdd  pmos_lvt l=20n nfin=1
MUQ12an rail1  t13b   gtq12  vss  nmos_lvt l=20n nfin=1
MUQ12ap rail1  t13    gtq12  vdd  pmos_lvt l=20n nfin=1
MUQ12bn rail0  t13    gtq12  vss  nmos_lvt l=20n nfin=1
MUQ12bp rail0  t13b   gtq12  vdd  pmos_lvt l=20n nfin=1

* unit 13, 2 fins
MTI13  srci  gti13  vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 13
MTQ13  srcq  gtq13  vss  vss  nmos_lvt l=20n nfin=2
MUI13an rail0  t14b   gti13  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI13ap rail0  t14    gti13  vdd  pmos_lvt l=20n nfin=1
MUI13bn rail1  t14    gti13  vss  nmos_lvt l=20n nfin=1
MUI13bp rail1  t14b   gti13  vdd  pmos_lvt l=20n nfin=1
MUQ13an rail1  t14b   gtq13  vss  nmos_lvt l=20n nfin=1
MUQ13ap rail1  t14    gtq13  vdd  pmos_lvt l=20n nfin=1
MUQ13bn rail0  t14    gtq13  vss  nmos_lvt l=20n nfin=1
MUQ13bp rail0  t14b   gtq13  vdd  pmos_lvt l=20n nfin=1

* unit 14, 2 fins
MTI14  srci  gti14  vss  vss  nmos_lvt l=20n nfin=2   $ 2 fins fitted for a 3.1 ps phase step at weight step 14
MTQ14  srcq  gtq14  vss  vss  nmos_lvt l=20n nfin=2
MUI14an rail0  t15b   gti14  vss  nmos_lvt l=20n nfin=1   $ DC only, smallest device
MUI14ap rail0  t15    gti14  vdd  pmos_lvt l=20n nfin=1
MUI14bn rail1  t15    gti14  vss  nmos_lvt l=20n nfin=1
MUI14bp rail1  t15b   gti14  vdd  pmos_lvt l=20n nfin=1
MUQ14an rail1  t15b   gtq14  vss  nmos_lvt l=20n nfin=1
MUQ14ap rail1  t15    gtq14  vdd  pmos_lvt l=20n nfin=1
MUQ14bn rail0  t15    gtq14  vss  nmos_lvt l=20n nfin=1
MUQ14bp rail0  t15b   gtq14  vdd  pmos_lvt l=20n nfin=1

* unit 15, 1 fins
MTI15  srci  rail0  vss  vss  nmos_lvt l=20n nfin=1   $ 1 fin fitted for a 3.1 ps phase step at weight step 15
MTQ15  srcq  rail1  vss  vss  nmos_lvt l=20n nfin=1
* the last unit never moves within a quadrant, so it sits on the rails

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_outp   outp   vss  {0.15f*wire_scale*cscale}
Cw_outn   outn   vss  {0.15f*wire_scale*cscale}
Cw_gip    gip    vss  {0.15f*wire_scale*cscale}
Cw_gin    gin    vss  {0.15f*wire_scale*cscale}
Cw_gqp    gqp    vss  {0.15f*wire_scale*cscale}
Cw_gqn    gqn    vss  {0.15f*wire_scale*cscale}
Cw_srci   srci   vss  {0.15f*wire_scale*cscale}
Cw_srcq   srcq   vss  {0.15f*wire_scale*cscale}
Cw_q0b    q0b    vss  {0.15f*wire_scale*cscale}
Cw_sqb    sqb    vss  {0.15f*wire_scale*cscale}
Cw_si     si     vss  {0.15f*wire_scale*cscale}
Cw_sib    sib    vss  {0.15f*wire_scale*cscale}
Cw_sq     sq     vss  {0.15f*wire_scale*cscale}
Cw_nbf    nbf    vss  {0.15f*wire_scale*cscale}
Cw_rail0  rail0  vss  {0.15f*wire_scale*cscale}
Cw_rail1  rail1  vss  {0.15f*wire_scale*cscale}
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
Cw_gti0   gti0   vss  {0.15f*wire_scale*cscale}
Cw_gtq0   gtq0   vss  {0.15f*wire_scale*cscale}
Cw_gti1   gti1   vss  {0.15f*wire_scale*cscale}
Cw_gtq1   gtq1   vss  {0.15f*wire_scale*cscale}
Cw_gti2   gti2   vss  {0.15f*wire_scale*cscale}
Cw_gtq2   gtq2   vss  {0.15f*wire_scale*cscale}
Cw_gti3   gti3   vss  {0.15f*wire_scale*cscale}
Cw_gtq3   gtq3   vss  {0.15f*wire_scale*cscale}
Cw_gti4   gti4   vss  {0.15f*wire_scale*cscale}
Cw_gtq4   gtq4   vss  {0.15f*wire_scale*cscale}
Cw_gti5   gti5   vss  {0.15f*wire_scale*cscale}
Cw_gtq5   gtq5   vss  {0.15f*wire_scale*cscale}
Cw_gti6   gti6   vss  {0.15f*wire_scale*cscale}
Cw_gtq6   gtq6   vss  {0.15f*wire_scale*cscale}
Cw_gti7   gti7   vss  {0.15f*wire_scale*cscale}
Cw_gtq7   gtq7   vss  {0.15f*wire_scale*cscale}
Cw_gti8   gti8   vss  {0.15f*wire_scale*cscale}
Cw_gtq8   gtq8   vss  {0.15f*wire_scale*cscale}
Cw_gti9   gti9   vss  {0.15f*wire_scale*cscale}
Cw_gtq9   gtq9   vss  {0.15f*wire_scale*cscale}
Cw_gti10  gti10  vss  {0.15f*wire_scale*cscale}
Cw_gtq10  gtq10  vss  {0.15f*wire_scale*cscale}
Cw_gti11  gti11  vss  {0.15f*wire_scale*cscale}
Cw_gtq11  gtq11  vss  {0.15f*wire_scale*cscale}
Cw_gti12  gti12  vss  {0.15f*wire_scale*cscale}
Cw_gtq12  gtq12  vss  {0.15f*wire_scale*cscale}
Cw_gti13  gti13  vss  {0.15f*wire_scale*cscale}
Cw_gtq13  gtq13  vss  {0.15f*wire_scale*cscale}
Cw_gti14  gti14  vss  {0.15f*wire_scale*cscale}
Cw_gtq14  gtq14  vss  {0.15f*wire_scale*cscale}

.ends clk_interp
