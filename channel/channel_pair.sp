* ----------------------------------------------------------------------------
* channel_pair.sp  12 mm package differential clock pair
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Two coupled lines, 12 sections of 1 mm
* ----------------------------------------------------------------------------
* Same sections, spacing and bulk delay as channel_data.sp with skew=0. The
* odd mode is faster than a single trace, so the pair arrives about 5 ps
* ahead of the data victim at 5 GHz.

.subckt channel_pair in_p in_n out_p out_n ref

Xsh0   in_p in_n    ref          channel_pair_shunt share=0.5
Xse1   in_p in_n    n1_p n1_n    channel_pair_series
Xsh1   n1_p n1_n    ref          channel_pair_shunt share=1
Xse2   n1_p n1_n    n2_p n2_n    channel_pair_series
Xsh2   n2_p n2_n    ref          channel_pair_shunt share=1
Xse3   n2_p n2_n    n3_p n3_n    channel_pair_series
Xsh3   n3_p n3_n    ref          channel_pair_shunt share=1
Xse4   n3_p n3_n    n4_p n4_n    channel_pair_series
Xsh4   n4_p n4_n    ref          channel_pair_shunt share=1
Xse5   n4_p n4_n    n5_p n5_n    channel_pair_series
Xsh5   n5_p n5_n    ref          channel_pair_shunt share=1
Xse6   n5_p n5_n    n6_p n6_n    channel_pair_series
Xsh6   n6_p n6_n    ref          channel_pair_shunt share=1
Xse7   n6_p n6_n    n7_p n7_n    channel_pair_series
Xsh7   n7_p n7_n    ref          channel_pair_shunt share=1
Xse8   n7_p n7_n    n8_p n8_n    channel_pair_series
Xsh8   n8_p n8_n    ref          channel_pair_shunt share=1
Xse9   n8_p n8_n    n9_p n9_n    channel_pair_series
Xsh9   n9_p n9_n    ref          channel_pair_shunt share=1
Xse10  n9_p n9_n    n10_p n10_n  channel_pair_series
Xsh10  n10_p n10_n  ref          channel_pair_shunt share=1
Xse11  n10_p n10_n  n11_p n11_n  channel_pair_series
Xsh11  n11_p n11_n  ref          channel_pair_shunt share=1
Xse12  n11_p n11_n  n12_p n12_n  channel_pair_series
Xsh12  n12_p n12_n  ref          channel_pair_shunt share=0.5

* bulk delay
T_p  n12_p  ref  out_p  ref  z0=50  td=22p  rel=10
T_n  n12_n  ref  out_n  ref  z0=50  td=22p  rel=10

.ends channel_pair

* ----------------------------------------------------------------------------
* Series branch, 1 mm
* ----------------------------------------------------------------------------
* Values are those of channel_data_series and must be changed together.

.subckt channel_pair_series a_p a_n b_p b_n

Rdc_p  a_p   s0_p  1.36
Lx_p   s0_p  s1_p  127p
Rs1_p  s1_p  s2_p  0.718
Ls1_p  s1_p  s2_p  95.7p
Rs2_p  s2_p  s3_p  4.09
Ls2_p  s2_p  s3_p  137p
Rs3_p  s3_p  b_p   9.13
Ls3_p  s3_p  b_p   48.4p

Rdc_n  a_n   s0_n  1.36
Lx_n   s0_n  s1_n  127p
Rs1_n  s1_n  s2_n  0.718
Ls1_n  s1_n  s2_n  95.7p
Rs2_n  s2_n  s3_n  4.09
Ls2_n  s2_n  s3_n  137p
Rs3_n  s3_n  b_n   9.13
Ls3_n  s3_n  b_n   48.4p

* mutual inductance
K_pn  Lx_p  Lx_n  0.268

.ends channel_pair_series

* ----------------------------------------------------------------------------
* Shunt branch, 1 mm times share
* ----------------------------------------------------------------------------

.subckt channel_pair_shunt p n ref params: share=1

Cg_p   p     ref   {share*119.6f}
Cd1_p  p     d1_p  {share*2.53f}
Rd1_p  d1_p  ref   {332k/share}
Cd2_p  p     d2_p  {share*2.11f}
Rd2_p  d2_p  ref   {39.8k/share}
Cd3_p  p     d3_p  {share*2.66f}
Rd3_p  d3_p  ref   {2.51k/share}

Cg_n   n     ref   {share*119.6f}
Cd1_n  n     d1_n  {share*2.53f}
Rd1_n  d1_n  ref   {332k/share}
Cd2_n  n     d2_n  {share*2.11f}
Rd2_n  d2_n  ref   {39.8k/share}
Cd3_n  n     d3_n  {share*2.66f}
Rd3_n  d3_n  ref   {2.51k/share}

* coupling capacitance
Cm_pn  p  n  {share*2.4f}

.ends channel_pair_shunt
