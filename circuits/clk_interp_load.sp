* ----------------------------------------------------------------------------
* clk_interp_load.sp  interpolator input stage, spine load
* ----------------------------------------------------------------------------

.subckt clk_interp_load ip in qp qn nbias vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The real loads are kept so that the pairs show the same Miller capacitance.
Rlp   vdd   outp  {400*rscale}   $ as clk_interp
Rln   vdd   outn  {400*rscale}
Clp   outp  vss   {40f*cscale}
Cln   outn  vss   {40f*cscale}

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
MIp1  outn  ip    srcip  vss  nmos_slvt l=20n nfin=24   $ as clk_interp
MIp2  outp  in    srcip  vss  nmos_slvt l=20n nfin=24
MIn1  outp  ip    srcin  vss  nmos_slvt l=20n nfin=24
MIn2  outn  in    srcin  vss  nmos_slvt l=20n nfin=24
MQp1  outn  qp    srcqp  vss  nmos_slvt l=20n nfin=24
MQp2  outp  qn    srcqp  vss  nmos_slvt l=20n nfin=24
MQn1  outp  qp    srcqn  vss  nmos_slvt l=20n nfin=24
MQn2  outn  qn    srcqn  vss  nmos_slvt l=20n nfin=24

* ----------------------------------------------------------------------------
* Tail bias at half density
* ----------------------------------------------------------------------------
MBr   bpd   nbias  vss  vss  nmos_lvt l=20n nfin=4   $ as clk_interp
MBpd  bpd   bpd    vdd  vdd  pmos_lvt l=20n nfin=16
MBpm  nbh   bpd    vdd  vdd  pmos_lvt l=20n nfin=16
MBd   nbh   nbh    vss  vss  nmos_lvt l=20n nfin=8

* ----------------------------------------------------------------------------
* Tails at mid quadrant
* ----------------------------------------------------------------------------
* Code 8 splits the 80 weight fins between I+ and Q+. The idle tails are
* kept, since their drains load the source nodes.
Rbf   nbh   nbf   {2k*rscale}    $ keeps the copies' tail kickback off the bias diode; the spine does not see it
Cbf   nbf   vss   {100f*cscale}
MTip   srcip  nbf  vss  vss  nmos_lvt l=20n nfin=51   $ units 8 to 15
MTipo  srcip  vss  vss  vss  nmos_lvt l=20n nfin=29
MTqp   srcqp  nbf  vss  vss  nmos_lvt l=20n nfin=29   $ units 0 to 7
MTqpo  srcqp  vss  vss  vss  nmos_lvt l=20n nfin=51
MTino  srcin  vss  vss  vss  nmos_lvt l=20n nfin=80
MTqno  srcqn  vss  vss  vss  nmos_lvt l=20n nfin=80

* keep-alive tails
MKip   srcip  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKin   srcin  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKqp   srcqp  nbf  vss  vss  nmos_lvt l=20n nfin=1
MKqn   srcqn  nbf  vss  vss  nmos_lvt l=20n nfin=1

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
Cw_bpd    bpd    vss  {0.15f*wire_scale*cscale}
Cw_nbh    nbh    vss  {0.15f*wire_scale*cscale}

.ends clk_interp_load
