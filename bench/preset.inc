* Per-corner preset of the whole-loop decks, keyed on the corner's capacitor scale
* Band, trim and pump range stand in for the logic, which is not in the loop yet.
* The band holds 4 GHz near the middle of its control range. The trim nulls the
* static phase error that the loop settled to in runs at other codes, and ICP
* brings the loop gain of the slow and fast corners towards the typical one.
* vctrl_lock is where the band runs at 4 GHz in the loop; vctrl0 starts the ring
* slow, about 35 ps a reference cycle.
.param band = {cap_scale > 1.1 ? 7 : (cap_scale < 0.9 ? 48 : 20)}
.param vctrl_lock = {cap_scale > 1.1 ? 0.276 : (cap_scale < 0.9 ? 0.38 : 0.335)}
.param vctrl0 = {cap_scale > 1.1 ? 0.255 : (cap_scale < 0.9 ? 0.371 : 0.327)}
.param icp = {cap_scale > 1.1 ? 3 : (cap_scale < 0.9 ? 0 : 1)}
.param trim = {cap_scale > 1.1 ? 41 : (cap_scale < 0.9 ? 30 : 38)}

* code bits
.param band5 = {floor(band/32)}
.param band4 = {floor(band/16) - 2*floor(band/32)}
.param band3 = {floor(band/8) - 2*floor(band/16)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}
.param trim5 = {floor(trim/32)}
.param trim4 = {floor(trim/16) - 2*floor(trim/32)}
.param trim3 = {floor(trim/8) - 2*floor(trim/16)}
.param trim2 = {floor(trim/4) - 2*floor(trim/8)}
.param trim1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim0 = {trim - 2*floor(trim/2)}
.param icp1 = {floor(icp/2)}
.param icp0 = {icp - 2*floor(icp/2)}
