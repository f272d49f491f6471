* ----------------------------------------------------------------------------
* lpf.sp    ideal second-order loop filter
* ----------------------------------------------------------------------------

.param lpf_r   = 12k
.param lpf_c1  = 40p
.param lpf_c2  = 1.3p

.subckt lpf vctrl vz vss
rz     vctrl  vz     {lpf_r}
c1     vz     vss    {lpf_c1}
c2     vctrl  vss    {lpf_c2}
.ends lpf
