* Cards for the shared-card generator tests

.subckt  test_fet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_test+sw_mm_vth0_test*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}
+ test_dlc_diff = -1.5e-8

Mtest_fet  d g s b test_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_corner - sw_tox_nom)
+ delvto = {swx_vth*(0.008*8/l+0.992)}

.model test_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 version = 4.5
+ rsh = {swx_nrds} rshg = 0.1
+ dlc = {1.0E-8+test_dlc_diff} vth0 = 0.5
.model test_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-5 version = 4.5
+ rsh = {swx_nrds} rshg = 0.1
+ dlc = {1.1E-8+test_dlc_diff} vth0 = 0.49
.ends test_fet

.subckt  test_hv  d g s b  w=60u l=2u nf=2 mult=1
Mtest_hv  d g s b test_hv_model l = {l} w = {w} nf = {nf}
.model test_hv_model nmos level = 54 rsh = 50 vth0 = 0.7
rldd d d1 r = {(1/w)*5906.5}
.ends test_hv
