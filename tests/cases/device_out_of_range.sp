* ------------------------------------------------------------------------------
* device_out_of_range.sp   one MOS outside the fitted range
* ------------------------------------------------------------------------------
* Written for tests/test_device_range.py. xlong is 40 um long, every other
* device lies inside its model's range, the edges included.
.subckt range_case a b vdd vss
xlong   a  b  vss  vss  sg13_lv_nmos  w=0.5u  l=40u  ng=1  ad=0.15p as=0.15p pd=1.6u ps=1.6u
xs1     a  b  s1   vss  sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.15p as=0.15p pd=1.6u ps=1.6u
xs2     s1 b  vss  vss  sg13_lv_nmos  w=0.5u  l=10u  ng=1  ad=0.15p as=0.15p pd=1.6u ps=1.6u
xshort  a  b  vdd  vdd  sg13_lv_pmos  w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=0.9u ps=0.9u
xwide   a  b  vdd  vdd  sg13_lv_pmos  w=100u  l=1u   ng=10 ad=30p  as=30p  pd=110u ps=110u
xsw     a  b  vss  vss  sg13_hv_nmos  w=0.3u  l=0.45u ng=1 ad=0.1p  as=0.1p  pd=1.3u ps=1.3u
cc      a  vss 1p
.ends
