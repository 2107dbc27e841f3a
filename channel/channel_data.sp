* ----------------------------------------------------------------------------
* channel_data.sp  12 mm package data trace with two neighbours
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Three coupled lines, 12 sections of 1 mm
* ----------------------------------------------------------------------------
* The ladder carries all of the loss, dispersion and crosstalk but only part
* of the delay. The T lines add the bulk delay, and skew lengthens all three.

.subckt channel_data in_l in_v in_r out_l out_v out_r ref params: skew=0

Xsh0   in_l in_v in_r     ref                channel_data_shunt share=0.5
Xse1   in_l in_v in_r     n1_l n1_v n1_r     channel_data_series
Xsh1   n1_l n1_v n1_r     ref                channel_data_shunt share=1
Xse2   n1_l n1_v n1_r     n2_l n2_v n2_r     channel_data_series
Xsh2   n2_l n2_v n2_r     ref                channel_data_shunt share=1
Xse3   n2_l n2_v n2_r     n3_l n3_v n3_r     channel_data_series
Xsh3   n3_l n3_v n3_r     ref                channel_data_shunt share=1
Xse4   n3_l n3_v n3_r     n4_l n4_v n4_r     channel_data_series
Xsh4   n4_l n4_v n4_r     ref                channel_data_shunt share=1
Xse5   n4_l n4_v n4_r     n5_l n5_v n5_r     channel_data_series
Xsh5   n5_l n5_v n5_r     ref                channel_data_shunt share=1
Xse6   n5_l n5_v n5_r     n6_l n6_v n6_r     channel_data_series
Xsh6   n6_l n6_v n6_r     ref                channel_data_shunt share=1
Xse7   n6_l n6_v n6_r     n7_l n7_v n7_r     channel_data_series
Xsh7   n7_l n7_v n7_r     ref                channel_data_shunt share=1
Xse8   n7_l n7_v n7_r     n8_l n8_v n8_r     channel_data_series
Xsh8   n8_l n8_v n8_r     ref                channel_data_shunt share=1
Xse9   n8_l n8_v n8_r     n9_l n9_v n9_r     channel_data_series
Xsh9   n9_l n9_v n9_r     ref                channel_data_shunt share=1
Xse10  n9_l n9_v n9_r     n10_l n10_v n10_r  channel_data_series
Xsh10  n10_l n10_v n10_r  ref                channel_data_shunt share=1
Xse11  n10_l n10_v n10_r  n11_l n11_v n11_r  channel_data_series
Xsh11  n11_l n11_v n11_r  ref                channel_data_shunt share=1
Xse12  n11_l n11_v n11_r  n12_l n12_v n12_r  channel_data_series
Xsh12  n12_l n12_v n12_r  ref                channel_data_shunt share=0.5

* bulk delay
T_l  n12_l  ref  out_l  ref  z0=50  td={22p+skew}  rel=10
T_v  n12_v  ref  out_v  ref  z0=50  td={22p+skew}  rel=10
T_r  n12_r  ref  out_r  ref  z0=50  td={22p+skew}  rel=10

.ends channel_data

* ----------------------------------------------------------------------------
* Series branch, 1 mm
* ----------------------------------------------------------------------------
* Rs/Ls pairs follow the internal impedance of a 6 um copper slab with
* 1.36 ohm/mm at DC, so R rises as sqrt(f) above about 1 GHz. They are
* fitted from 0.1 to 30 GHz by tools/channel_refit.py (R and L within
* 0.7%), and no pair is faster than 30 GHz, to avoid time constants far
* below the lane's time step. Lx
* holds a third of the trace's external inductance and the internal
* inductance left above 30 GHz. K puts the trace's whole mutual inductance
* on Lx, 34 pH to the next line and 8 pH between the outer lines.

.subckt channel_data_series a_l a_v a_r b_l b_v b_r

Rdc_l  a_l   s0_l  1.36
Lx_l   s0_l  s1_l  127p
Rs1_l  s1_l  s2_l  0.718
Ls1_l  s1_l  s2_l  95.7p
Rs2_l  s2_l  s3_l  4.09
Ls2_l  s2_l  s3_l  137p
Rs3_l  s3_l  b_l   9.13
Ls3_l  s3_l  b_l   48.4p

Rdc_v  a_v   s0_v  1.36
Lx_v   s0_v  s1_v  127p
Rs1_v  s1_v  s2_v  0.718
Ls1_v  s1_v  s2_v  95.7p
Rs2_v  s2_v  s3_v  4.09
Ls2_v  s2_v  s3_v  137p
Rs3_v  s3_v  b_v   9.13
Ls3_v  s3_v  b_v   48.4p

Rdc_r  a_r   s0_r  1.36
Lx_r   s0_r  s1_r  127p
Rs1_r  s1_r  s2_r  0.718
Ls1_r  s1_r  s2_r  95.7p
Rs2_r  s2_r  s3_r  4.09
Ls2_r  s2_r  s3_r  137p
Rs3_r  s3_r  b_r   9.13
Ls3_r  s3_r  b_r   48.4p

* mutual inductance
K_lv  Lx_l  Lx_v  0.268
K_vr  Lx_v  Lx_r  0.268
K_lr  Lx_l  Lx_r  0.063

.ends channel_data_series

* ----------------------------------------------------------------------------
* Shunt branch, 1 mm times share
* ----------------------------------------------------------------------------
* 120 fF/mm to the reference in all, counting the coupling capacitance. The
* Cd/Rd branches (tools/channel_refit.py) give a loss tangent of about
* 0.012 from 0.1 to 30 GHz, and
* none is faster than that. The outer lines see no capacitance to each
* other past the victim.

.subckt channel_data_shunt l v r ref params: share=1

Cg_l   l     ref   {share*119.6f}
Cd1_l  l     d1_l  {share*2.53f}
Rd1_l  d1_l  ref   {332k/share}
Cd2_l  l     d2_l  {share*2.11f}
Rd2_l  d2_l  ref   {39.8k/share}
Cd3_l  l     d3_l  {share*2.66f}
Rd3_l  d3_l  ref   {2.51k/share}

Cg_v   v     ref   {share*117.2f}
Cd1_v  v     d1_v  {share*2.53f}
Rd1_v  d1_v  ref   {332k/share}
Cd2_v  v     d2_v  {share*2.11f}
Rd2_v  d2_v  ref   {39.8k/share}
Cd3_v  v     d3_v  {share*2.66f}
Rd3_v  d3_v  ref   {2.51k/share}

Cg_r   r     ref   {share*119.6f}
Cd1_r  r     d1_r  {share*2.53f}
Rd1_r  d1_r  ref   {332k/share}
Cd2_r  r     d2_r  {share*2.11f}
Rd2_r  d2_r  ref   {39.8k/share}
Cd3_r  r     d3_r  {share*2.66f}
Rd3_r  d3_r  ref   {2.51k/share}

* coupling capacitance
Cm_lv  l  v  {share*2.4f}
Cm_vr  v  r  {share*2.4f}

.ends channel_data_shunt
