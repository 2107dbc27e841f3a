* ----------------------------------------------------------------------------
* tx_serializer.sp  8:1 retimed mux tree, d0 first
* ----------------------------------------------------------------------------
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 clk5 clk2p5 clk1p25 dout vdd vss

* Each stage samples on the falling edge of its own clock, in the middle of
* the bits of the stage before, which switches on the common rising edges.
* The first bit of a pair is shown while the clock is low, the second one,
* held half a period longer by a latch open on the low clock, while it is
* high. Every stage inverts, so dout takes one more inverter.

* ----------------------------------------------------------------------------
* 8:4 stage at 1.25 GHz
* ----------------------------------------------------------------------------
* clock split
Mc1a    c1n     clk1p25 vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: small load on the bench buffer
Mc1b    c1n     clk1p25 vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5 for equal edges
Mc1c    c1t     c1n     vdd     vdd  pmos_lvt l=20n nfin=8            $ 8 fins: 4 muxes, 8 clock gates each
Mc1d    c1t     c1n     vss     vss  nmos_lvt l=20n nfin=6            $ 6 fins: pmos over nmos near 1.5 for equal edges
Mc1e    c1b     vdd     c1n     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate matches the delay of Mc1c
Mc1f    c1b     vss     c1n     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: other half of the pass gate

* d0 first, low clock
Mu04aa  u04apa  d0      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04ab  u04ax   c1b     u04apa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04ac  u04ax   c1t     u04ana  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04ad  u04ana  d0      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04ae  u04qa   u04ax   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04af  u04qa   u04ax   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04ag  u04apb  u04qa   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04ah  u04ax   c1t     u04apb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04ai  u04ax   c1b     u04anb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04aj  u04anb  u04qa   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* d4 second, high clock
Mu04ba  u04bpa  d4      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04bb  u04bx   c1b     u04bpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04bc  u04bx   c1t     u04bna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04bd  u04bna  d4      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04be  u04pb   u04bx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04bf  u04pb   u04bx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04bg  u04bpb  u04pb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04bh  u04bx   c1t     u04bpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04bi  u04bx   c1b     u04bnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04bj  u04bnb  u04pb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04ca  u04cpa  u04pb   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04cb  u04cx   c1t     u04cpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04cc  u04cx   c1b     u04cna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu04cd  u04cna  u04pb   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu04ce  u04qb   u04cx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04cf  u04qb   u04cx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu04cg  u04cpb  u04qb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04ch  u04cx   c1b     u04cpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04ci  u04cx   c1t     u04cnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu04cj  u04cnb  u04qb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Mu04m   u04m    c1b     u04qa   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu04n   u04m    c1t     u04qa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu04o   u04m    c1t     u04qb   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu04p   u04m    c1b     u04qb   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu04q   q04     u04m    vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Mu04r   q04     u04m    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* d2 first, low clock
Mu26aa  u26apa  d2      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26ab  u26ax   c1b     u26apa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26ac  u26ax   c1t     u26ana  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26ad  u26ana  d2      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26ae  u26qa   u26ax   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26af  u26qa   u26ax   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26ag  u26apb  u26qa   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26ah  u26ax   c1t     u26apb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26ai  u26ax   c1b     u26anb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26aj  u26anb  u26qa   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* d6 second, high clock
Mu26ba  u26bpa  d6      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26bb  u26bx   c1b     u26bpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26bc  u26bx   c1t     u26bna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26bd  u26bna  d6      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26be  u26pb   u26bx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26bf  u26pb   u26bx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26bg  u26bpb  u26pb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26bh  u26bx   c1t     u26bpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26bi  u26bx   c1b     u26bnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26bj  u26bnb  u26pb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26ca  u26cpa  u26pb   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26cb  u26cx   c1t     u26cpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26cc  u26cx   c1b     u26cna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu26cd  u26cna  u26pb   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu26ce  u26qb   u26cx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26cf  u26qb   u26cx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu26cg  u26cpb  u26qb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26ch  u26cx   c1b     u26cpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26ci  u26cx   c1t     u26cnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu26cj  u26cnb  u26qb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Mu26m   u26m    c1b     u26qa   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu26n   u26m    c1t     u26qa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu26o   u26m    c1t     u26qb   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu26p   u26m    c1b     u26qb   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu26q   q26     u26m    vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Mu26r   q26     u26m    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* d1 first, low clock
Mu15aa  u15apa  d1      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15ab  u15ax   c1b     u15apa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15ac  u15ax   c1t     u15ana  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15ad  u15ana  d1      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15ae  u15qa   u15ax   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15af  u15qa   u15ax   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15ag  u15apb  u15qa   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15ah  u15ax   c1t     u15apb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15ai  u15ax   c1b     u15anb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15aj  u15anb  u15qa   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* d5 second, high clock
Mu15ba  u15bpa  d5      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15bb  u15bx   c1b     u15bpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15bc  u15bx   c1t     u15bna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15bd  u15bna  d5      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15be  u15pb   u15bx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15bf  u15pb   u15bx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15bg  u15bpb  u15pb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15bh  u15bx   c1t     u15bpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15bi  u15bx   c1b     u15bnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15bj  u15bnb  u15pb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15ca  u15cpa  u15pb   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15cb  u15cx   c1t     u15cpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15cc  u15cx   c1b     u15cna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu15cd  u15cna  u15pb   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu15ce  u15qb   u15cx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15cf  u15qb   u15cx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu15cg  u15cpb  u15qb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15ch  u15cx   c1b     u15cpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15ci  u15cx   c1t     u15cnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu15cj  u15cnb  u15qb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Mu15m   u15m    c1b     u15qa   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu15n   u15m    c1t     u15qa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu15o   u15m    c1t     u15qb   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu15p   u15m    c1b     u15qb   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu15q   q15     u15m    vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Mu15r   q15     u15m    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* d3 first, low clock
Mu37aa  u37apa  d3      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37ab  u37ax   c1b     u37apa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37ac  u37ax   c1t     u37ana  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37ad  u37ana  d3      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37ae  u37qa   u37ax   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37af  u37qa   u37ax   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37ag  u37apb  u37qa   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37ah  u37ax   c1t     u37apb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37ai  u37ax   c1b     u37anb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37aj  u37anb  u37qa   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* d7 second, high clock
Mu37ba  u37bpa  d7      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37bb  u37bx   c1b     u37bpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37bc  u37bx   c1t     u37bna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37bd  u37bna  d7      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37be  u37pb   u37bx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37bf  u37pb   u37bx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37bg  u37bpb  u37pb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37bh  u37bx   c1t     u37bpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37bi  u37bx   c1b     u37bnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37bj  u37bnb  u37pb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37ca  u37cpa  u37pb   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37cb  u37cx   c1t     u37cpa  vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37cc  u37cx   c1b     u37cna  vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mu37cd  u37cna  u37pb   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mu37ce  u37qb   u37cx   vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37cf  u37qb   u37cx   vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mu37cg  u37cpb  u37qb   vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37ch  u37cx   c1b     u37cpb  vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37ci  u37cx   c1t     u37cnb  vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mu37cj  u37cnb  u37qb   vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Mu37m   u37m    c1b     u37qa   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu37n   u37m    c1t     u37qa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu37o   u37m    c1t     u37qb   vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu37p   u37m    c1b     u37qb   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mu37q   q37     u37m    vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Mu37r   q37     u37m    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* ----------------------------------------------------------------------------
* 4:2 stage at 2.5 GHz
* ----------------------------------------------------------------------------
* clock split
Mc2a    c2n     clk2p5  vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: small load on the bench buffer
Mc2b    c2n     clk2p5  vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5 for equal edges
Mc2c    c2t     c2n     vdd     vdd  pmos_lvt l=20n nfin=6            $ 6 fins: 2 muxes, 8 clock gates each
Mc2d    c2t     c2n     vss     vss  nmos_lvt l=20n nfin=4            $ 4 fins: pmos over nmos near 1.5 for equal edges
Mc2e    c2b     vdd     c2n     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate matches the delay of Mc2c
Mc2f    c2b     vss     c2n     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: other half of the pass gate

* q04 first, low clock
Mueaa   ueapa   q04     vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mueab   ueax    c2b     ueapa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mueac   ueax    c2t     ueana   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muead   ueana   q04     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mueae   ueqa    ueax    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mueaf   ueqa    ueax    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mueag   ueapb   ueqa    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mueah   ueax    c2t     ueapb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mueai   ueax    c2b     ueanb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mueaj   ueanb   ueqa    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* q26 second, high clock
Mueba   uebpa   q26     vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muebb   uebx    c2b     uebpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muebc   uebx    c2t     uebna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muebd   uebna   q26     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muebe   uepb    uebx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muebf   uepb    uebx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muebg   uebpb   uepb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muebh   uebx    c2t     uebpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muebi   uebx    c2b     uebnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muebj   uebnb   uepb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mueca   uecpa   uepb    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muecb   uecx    c2t     uecpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muecc   uecx    c2b     uecna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muecd   uecna   uepb    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muece   ueqb    uecx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muecf   ueqb    uecx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muecg   uecpb   ueqb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muech   uecx    c2b     uecpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mueci   uecx    c2t     uecnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muecj   uecnb   ueqb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Muem    uem     c2b     ueqa    vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muen    uem     c2t     ueqa    vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mueo    uem     c2t     ueqb    vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muep    uem     c2b     ueqb    vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Mueq    ev      uem     vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Muer    ev      uem     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* q15 first, low clock
Muoaa   uoapa   q15     vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muoab   uoax    c2b     uoapa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muoac   uoax    c2t     uoana   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muoad   uoana   q15     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muoae   uoqa    uoax    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muoaf   uoqa    uoax    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muoag   uoapb   uoqa    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoah   uoax    c2t     uoapb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoai   uoax    c2b     uoanb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoaj   uoanb   uoqa    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* q37 second, high clock
Muoba   uobpa   q37     vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muobb   uobx    c2b     uobpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muobc   uobx    c2t     uobna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muobd   uobna   q37     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muobe   uopb    uobx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muobf   uopb    uobx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muobg   uobpb   uopb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muobh   uobx    c2t     uobpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muobi   uobx    c2b     uobnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muobj   uobnb   uopb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoca   uocpa   uopb    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muocb   uocx    c2t     uocpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muocc   uocx    c2b     uocna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Muocd   uocna   uopb    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Muoce   uoqb    uocx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muocf   uoqb    uocx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Muocg   uocpb   uoqb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoch   uocx    c2b     uocpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muoci   uocx    c2t     uocnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Muocj   uocnb   uoqb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Muom    uom     c2b     uoqa    vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muon    uom     c2t     uoqa    vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muoo    uom     c2t     uoqb    vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muop    uom     c2b     uoqb    vdd  pmos_lvt l=20n nfin=2            $ 2 fins: pass gate into one inverter
Muoq    od      uom     vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: drives the next stage's latches
Muor    od      uom     vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5

* ----------------------------------------------------------------------------
* 2:1 stage at 5 GHz
* ----------------------------------------------------------------------------
* clock split
Mc3a    c3n     clk5    vdd     vdd  pmos_lvt l=20n nfin=3            $ 3 fins: small load on the bench buffer
Mc3b    c3n     clk5    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pmos over nmos near 1.5 for equal edges
Mc3c    c3t     c3n     vdd     vdd  pmos_lvt l=20n nfin=4            $ 4 fins: 8 clock gates of one mux
Mc3d    c3t     c3n     vss     vss  nmos_lvt l=20n nfin=3            $ 3 fins: pmos over nmos near 1.5 for equal edges
Mc3e    c3b     vdd     c3n     vss  nmos_lvt l=20n nfin=2            $ 2 fins: pass gate matches the delay of Mc3c
Mc3f    c3b     vss     c3n     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: other half of the pass gate

* ev first, low clock
Mufaa   ufapa   ev      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufab   ufax    c3b     ufapa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufac   ufax    c3t     ufana   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufad   ufana   ev      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufae   ufqa    ufax    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufaf   ufqa    ufax    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufag   ufapb   ufqa    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufah   ufax    c3t     ufapb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufai   ufax    c3b     ufanb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufaj   ufanb   ufqa    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* od second, high clock
Mufba   ufbpa   od      vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufbb   ufbx    c3b     ufbpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufbc   ufbx    c3t     ufbna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufbd   ufbna   od      vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufbe   ufpb    ufbx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufbf   ufpb    ufbx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufbg   ufbpb   ufpb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufbh   ufbx    c3t     ufbpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufbi   ufbx    c3b     ufbnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufbj   ufbnb   ufpb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufca   ufcpa   ufpb    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufcb   ufcx    c3t     ufcpa   vdd  pmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufcc   ufcx    c3b     ufcna   vss  nmos_lvt l=20n nfin=2            $ 2 fins: clock switch of the stack
Mufcd   ufcna   ufpb    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: input stack, settles in 30 ps
Mufce   ufqb    ufcx    vdd     vdd  pmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufcf   ufqb    ufcx    vss     vss  nmos_lvt l=20n nfin=2            $ 2 fins: drives a latch or a mux leg
Mufcg   ufcpb   ufqb    vdd     vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufch   ufcx    c3b     ufcpb   vdd  pmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufci   ufcx    c3t     ufcnb   vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
Mufcj   ufcnb   ufqb    vss     vss  nmos_lvt l=20n nfin=1            $ 1 fin: keeper only
* mux and restore
Mufm    ufm     c3b     ufqa    vss  nmos_lvt l=20n nfin=3            $ 3 fins: pass gate into one inverter
Mufn    ufm     c3t     ufqa    vdd  pmos_lvt l=20n nfin=3            $ 3 fins: pass gate into one inverter
Mufo    ufm     c3t     ufqb    vss  nmos_lvt l=20n nfin=3            $ 3 fins: pass gate into one inverter
Mufp    ufm     c3b     ufqb    vdd  pmos_lvt l=20n nfin=3            $ 3 fins: pass gate into one inverter
Mufq    mo      ufm     vdd     vdd  pmos_lvt l=20n nfin=4            $ 4 fins: drives the next stage's latches
Mufr    mo      ufm     vss     vss  nmos_lvt l=20n nfin=3            $ 3 fins: pmos over nmos near 1.5

* output inverter
Mob1    dout    mo      vdd     vdd  pmos_lvt l=20n nfin=6            $ 6 fins: drives the driver's gates, 2 fF
Mob2    dout    mo      vss     vss  nmos_lvt l=20n nfin=4            $ 4 fins: pmos over nmos near 1.5

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_c1n      c1n      vss  {0.15f*wire_scale*cscale}
Cw_c1t      c1t      vss  {0.15f*wire_scale*cscale}
Cw_c1b      c1b      vss  {0.15f*wire_scale*cscale}
Cw_u04apa   u04apa   vss  {0.15f*wire_scale*cscale}
Cw_u04ana   u04ana   vss  {0.15f*wire_scale*cscale}
Cw_u04ax    u04ax    vss  {0.15f*wire_scale*cscale}
Cw_u04qa    u04qa    vss  {0.15f*wire_scale*cscale}
Cw_u04apb   u04apb   vss  {0.15f*wire_scale*cscale}
Cw_u04anb   u04anb   vss  {0.15f*wire_scale*cscale}
Cw_u04bpa   u04bpa   vss  {0.15f*wire_scale*cscale}
Cw_u04bna   u04bna   vss  {0.15f*wire_scale*cscale}
Cw_u04bx    u04bx    vss  {0.15f*wire_scale*cscale}
Cw_u04pb    u04pb    vss  {0.15f*wire_scale*cscale}
Cw_u04bpb   u04bpb   vss  {0.15f*wire_scale*cscale}
Cw_u04bnb   u04bnb   vss  {0.15f*wire_scale*cscale}
Cw_u04cpa   u04cpa   vss  {0.15f*wire_scale*cscale}
Cw_u04cna   u04cna   vss  {0.15f*wire_scale*cscale}
Cw_u04cx    u04cx    vss  {0.15f*wire_scale*cscale}
Cw_u04qb    u04qb    vss  {0.15f*wire_scale*cscale}
Cw_u04cpb   u04cpb   vss  {0.15f*wire_scale*cscale}
Cw_u04cnb   u04cnb   vss  {0.15f*wire_scale*cscale}
Cw_u04m     u04m     vss  {0.15f*wire_scale*cscale}
Cw_q04      q04      vss  {0.15f*wire_scale*cscale}
Cw_u26apa   u26apa   vss  {0.15f*wire_scale*cscale}
Cw_u26ana   u26ana   vss  {0.15f*wire_scale*cscale}
Cw_u26ax    u26ax    vss  {0.15f*wire_scale*cscale}
Cw_u26qa    u26qa    vss  {0.15f*wire_scale*cscale}
Cw_u26apb   u26apb   vss  {0.15f*wire_scale*cscale}
Cw_u26anb   u26anb   vss  {0.15f*wire_scale*cscale}
Cw_u26bpa   u26bpa   vss  {0.15f*wire_scale*cscale}
Cw_u26bna   u26bna   vss  {0.15f*wire_scale*cscale}
Cw_u26bx    u26bx    vss  {0.15f*wire_scale*cscale}
Cw_u26pb    u26pb    vss  {0.15f*wire_scale*cscale}
Cw_u26bpb   u26bpb   vss  {0.15f*wire_scale*cscale}
Cw_u26bnb   u26bnb   vss  {0.15f*wire_scale*cscale}
Cw_u26cpa   u26cpa   vss  {0.15f*wire_scale*cscale}
Cw_u26cna   u26cna   vss  {0.15f*wire_scale*cscale}
Cw_u26cx    u26cx    vss  {0.15f*wire_scale*cscale}
Cw_u26qb    u26qb    vss  {0.15f*wire_scale*cscale}
Cw_u26cpb   u26cpb   vss  {0.15f*wire_scale*cscale}
Cw_u26cnb   u26cnb   vss  {0.15f*wire_scale*cscale}
Cw_u26m     u26m     vss  {0.15f*wire_scale*cscale}
Cw_q26      q26      vss  {0.15f*wire_scale*cscale}
Cw_u15apa   u15apa   vss  {0.15f*wire_scale*cscale}
Cw_u15ana   u15ana   vss  {0.15f*wire_scale*cscale}
Cw_u15ax    u15ax    vss  {0.15f*wire_scale*cscale}
Cw_u15qa    u15qa    vss  {0.15f*wire_scale*cscale}
Cw_u15apb   u15apb   vss  {0.15f*wire_scale*cscale}
Cw_u15anb   u15anb   vss  {0.15f*wire_scale*cscale}
Cw_u15bpa   u15bpa   vss  {0.15f*wire_scale*cscale}
Cw_u15bna   u15bna   vss  {0.15f*wire_scale*cscale}
Cw_u15bx    u15bx    vss  {0.15f*wire_scale*cscale}
Cw_u15pb    u15pb    vss  {0.15f*wire_scale*cscale}
Cw_u15bpb   u15bpb   vss  {0.15f*wire_scale*cscale}
Cw_u15bnb   u15bnb   vss  {0.15f*wire_scale*cscale}
Cw_u15cpa   u15cpa   vss  {0.15f*wire_scale*cscale}
Cw_u15cna   u15cna   vss  {0.15f*wire_scale*cscale}
Cw_u15cx    u15cx    vss  {0.15f*wire_scale*cscale}
Cw_u15qb    u15qb    vss  {0.15f*wire_scale*cscale}
Cw_u15cpb   u15cpb   vss  {0.15f*wire_scale*cscale}
Cw_u15cnb   u15cnb   vss  {0.15f*wire_scale*cscale}
Cw_u15m     u15m     vss  {0.15f*wire_scale*cscale}
Cw_q15      q15      vss  {0.15f*wire_scale*cscale}
Cw_u37apa   u37apa   vss  {0.15f*wire_scale*cscale}
Cw_u37ana   u37ana   vss  {0.15f*wire_scale*cscale}
Cw_u37ax    u37ax    vss  {0.15f*wire_scale*cscale}
Cw_u37qa    u37qa    vss  {0.15f*wire_scale*cscale}
Cw_u37apb   u37apb   vss  {0.15f*wire_scale*cscale}
Cw_u37anb   u37anb   vss  {0.15f*wire_scale*cscale}
Cw_u37bpa   u37bpa   vss  {0.15f*wire_scale*cscale}
Cw_u37bna   u37bna   vss  {0.15f*wire_scale*cscale}
Cw_u37bx    u37bx    vss  {0.15f*wire_scale*cscale}
Cw_u37pb    u37pb    vss  {0.15f*wire_scale*cscale}
Cw_u37bpb   u37bpb   vss  {0.15f*wire_scale*cscale}
Cw_u37bnb   u37bnb   vss  {0.15f*wire_scale*cscale}
Cw_u37cpa   u37cpa   vss  {0.15f*wire_scale*cscale}
Cw_u37cna   u37cna   vss  {0.15f*wire_scale*cscale}
Cw_u37cx    u37cx    vss  {0.15f*wire_scale*cscale}
Cw_u37qb    u37qb    vss  {0.15f*wire_scale*cscale}
Cw_u37cpb   u37cpb   vss  {0.15f*wire_scale*cscale}
Cw_u37cnb   u37cnb   vss  {0.15f*wire_scale*cscale}
Cw_u37m     u37m     vss  {0.15f*wire_scale*cscale}
Cw_q37      q37      vss  {0.15f*wire_scale*cscale}
Cw_c2n      c2n      vss  {0.15f*wire_scale*cscale}
Cw_c2t      c2t      vss  {0.15f*wire_scale*cscale}
Cw_c2b      c2b      vss  {0.15f*wire_scale*cscale}
Cw_ueapa    ueapa    vss  {0.15f*wire_scale*cscale}
Cw_ueana    ueana    vss  {0.15f*wire_scale*cscale}
Cw_ueax     ueax     vss  {0.15f*wire_scale*cscale}
Cw_ueqa     ueqa     vss  {0.15f*wire_scale*cscale}
Cw_ueapb    ueapb    vss  {0.15f*wire_scale*cscale}
Cw_ueanb    ueanb    vss  {0.15f*wire_scale*cscale}
Cw_uebpa    uebpa    vss  {0.15f*wire_scale*cscale}
Cw_uebna    uebna    vss  {0.15f*wire_scale*cscale}
Cw_uebx     uebx     vss  {0.15f*wire_scale*cscale}
Cw_uepb     uepb     vss  {0.15f*wire_scale*cscale}
Cw_uebpb    uebpb    vss  {0.15f*wire_scale*cscale}
Cw_uebnb    uebnb    vss  {0.15f*wire_scale*cscale}
Cw_uecpa    uecpa    vss  {0.15f*wire_scale*cscale}
Cw_uecna    uecna    vss  {0.15f*wire_scale*cscale}
Cw_uecx     uecx     vss  {0.15f*wire_scale*cscale}
Cw_ueqb     ueqb     vss  {0.15f*wire_scale*cscale}
Cw_uecpb    uecpb    vss  {0.15f*wire_scale*cscale}
Cw_uecnb    uecnb    vss  {0.15f*wire_scale*cscale}
Cw_uem      uem      vss  {0.15f*wire_scale*cscale}
Cw_ev       ev       vss  {0.15f*wire_scale*cscale}
Cw_uoapa    uoapa    vss  {0.15f*wire_scale*cscale}
Cw_uoana    uoana    vss  {0.15f*wire_scale*cscale}
Cw_uoax     uoax     vss  {0.15f*wire_scale*cscale}
Cw_uoqa     uoqa     vss  {0.15f*wire_scale*cscale}
Cw_uoapb    uoapb    vss  {0.15f*wire_scale*cscale}
Cw_uoanb    uoanb    vss  {0.15f*wire_scale*cscale}
Cw_uobpa    uobpa    vss  {0.15f*wire_scale*cscale}
Cw_uobna    uobna    vss  {0.15f*wire_scale*cscale}
Cw_uobx     uobx     vss  {0.15f*wire_scale*cscale}
Cw_uopb     uopb     vss  {0.15f*wire_scale*cscale}
Cw_uobpb    uobpb    vss  {0.15f*wire_scale*cscale}
Cw_uobnb    uobnb    vss  {0.15f*wire_scale*cscale}
Cw_uocpa    uocpa    vss  {0.15f*wire_scale*cscale}
Cw_uocna    uocna    vss  {0.15f*wire_scale*cscale}
Cw_uocx     uocx     vss  {0.15f*wire_scale*cscale}
Cw_uoqb     uoqb     vss  {0.15f*wire_scale*cscale}
Cw_uocpb    uocpb    vss  {0.15f*wire_scale*cscale}
Cw_uocnb    uocnb    vss  {0.15f*wire_scale*cscale}
Cw_uom      uom      vss  {0.15f*wire_scale*cscale}
Cw_od       od       vss  {0.15f*wire_scale*cscale}
Cw_c3n      c3n      vss  {0.15f*wire_scale*cscale}
Cw_c3t      c3t      vss  {0.15f*wire_scale*cscale}
Cw_c3b      c3b      vss  {0.15f*wire_scale*cscale}
Cw_ufapa    ufapa    vss  {0.15f*wire_scale*cscale}
Cw_ufana    ufana    vss  {0.15f*wire_scale*cscale}
Cw_ufax     ufax     vss  {0.15f*wire_scale*cscale}
Cw_ufqa     ufqa     vss  {0.15f*wire_scale*cscale}
Cw_ufapb    ufapb    vss  {0.15f*wire_scale*cscale}
Cw_ufanb    ufanb    vss  {0.15f*wire_scale*cscale}
Cw_ufbpa    ufbpa    vss  {0.15f*wire_scale*cscale}
Cw_ufbna    ufbna    vss  {0.15f*wire_scale*cscale}
Cw_ufbx     ufbx     vss  {0.15f*wire_scale*cscale}
Cw_ufpb     ufpb     vss  {0.15f*wire_scale*cscale}
Cw_ufbpb    ufbpb    vss  {0.15f*wire_scale*cscale}
Cw_ufbnb    ufbnb    vss  {0.15f*wire_scale*cscale}
Cw_ufcpa    ufcpa    vss  {0.15f*wire_scale*cscale}
Cw_ufcna    ufcna    vss  {0.15f*wire_scale*cscale}
Cw_ufcx     ufcx     vss  {0.15f*wire_scale*cscale}
Cw_ufqb     ufqb     vss  {0.15f*wire_scale*cscale}
Cw_ufcpb    ufcpb    vss  {0.15f*wire_scale*cscale}
Cw_ufcnb    ufcnb    vss  {0.15f*wire_scale*cscale}
Cw_ufm      ufm      vss  {0.15f*wire_scale*cscale}
Cw_mo       mo       vss  {0.15f*wire_scale*cscale}
Cw_dout     dout     vss  {0.15f*wire_scale*cscale}

.ends tx_serializer
