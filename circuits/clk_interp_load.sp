* ----------------------------------------------------------------------------
* clk_interp_load.sp  dummy interpolator input stage, spine load
* ----------------------------------------------------------------------------

.subckt clk_interp_load ip in qp qn nbias vdd vss

* ----------------------------------------------------------------------------
* Dummy load
* ----------------------------------------------------------------------------
* The real loads are kept so that the pairs show the same Miller capacitance.
Rlp   vdd   outp  {400*rscale}   $ as clk_interp
Rln   vdd   outn  {400*rscale}
Clp   outp  vss   {40f*cscale}
Cln   outn  vss   {40f*cscale}

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
MI1   outn  gip   srci  vss  nmos_slvt l=20n nfin=24   $ as clk_interp
MI2   outp  gin   srci  vss  nmos_slvt l=20n nfin=24
MQ1   outn  gqp   srcq  vss  nmos_slvt l=20n nfin=24
MQ2   outp  gqn   srcq  vss  nmos_slvt l=20n nfin=24

* ----------------------------------------------------------------------------
* Polarity swap, held at code 0
* ----------------------------------------------------------------------------
MSI1n ip     vdd    gip    vss  nmos_slvt l=20n nfin=2   $ as clk_interp, on
MSI1p ip     vss    gip    vdd  pmos_slvt l=20n nfin=4
MSI2n in     vdd    gin    vss  nmos_slvt l=20n nfin=2
MSI2p in     vss    gin    vdd  pmos_slvt l=20n nfin=4
MSI3n in     vss    gip    vss  nmos_slvt l=20n nfin=2   $ as clk_interp, off
MSI3p in     vdd    gip    vdd  pmos_slvt l=20n nfin=4
MSI4n ip     vss    gin    vss  nmos_slvt l=20n nfin=2
MSI4p ip     vdd    gin    vdd  pmos_slvt l=20n nfin=4
MSQ1n qp     vdd    gqp    vss  nmos_slvt l=20n nfin=2
MSQ1p qp     vss    gqp    vdd  pmos_slvt l=20n nfin=4
MSQ2n qn     vdd    gqn    vss  nmos_slvt l=20n nfin=2
MSQ2p qn     vss    gqn    vdd  pmos_slvt l=20n nfin=4
MSQ3n qn     vss    gqp    vss  nmos_slvt l=20n nfin=2
MSQ3p qn     vdd    gqp    vdd  pmos_slvt l=20n nfin=4
MSQ4n qp     vss    gqn    vss  nmos_slvt l=20n nfin=2
MSQ4p qp     vdd    gqn    vdd  pmos_slvt l=20n nfin=4

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* The weight is split evenly between the families, the mid-quadrant state.
Rbf   nbias nbf   {2k*rscale}    $ as clk_interp
Cbf   nbf   vss   {100f*cscale}
MTI   srci  nbf   vss   vss  nmos_lvt l=20n nfin=20   $ half of the 40 tail fins
MTQ   srcq  nbf   vss   vss  nmos_lvt l=20n nfin=20

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_outp  outp  vss  {0.15f*wire_scale*cscale}
Cw_outn  outn  vss  {0.15f*wire_scale*cscale}
Cw_gip   gip   vss  {0.15f*wire_scale*cscale}
Cw_gin   gin   vss  {0.15f*wire_scale*cscale}
Cw_gqp   gqp   vss  {0.15f*wire_scale*cscale}
Cw_gqn   gqn   vss  {0.15f*wire_scale*cscale}
Cw_srci  srci  vss  {0.15f*wire_scale*cscale}
Cw_srcq  srcq  vss  {0.15f*wire_scale*cscale}
Cw_nbf   nbf   vss  {0.15f*wire_scale*cscale}

.ends clk_interp_load
