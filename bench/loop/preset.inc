* Per-corner preset of the whole-loop decks, keyed on the corner's capacitor scale
* Band, trim and pump range stand in for the logic, which is not in the loop yet.
* The band holds 4 GHz near the middle of its control range. The trim nulls the
* static phase error that the loop settled to in runs at other codes, about 0.4 to
* 0.5 ps a step (loop bench runs with the pump of this revision: trim 35 left 1.55 ps
* at tt, 41 left 0.61 ps at ss, 22 left -1.4 ps at ff). At the codes below those runs
* settled to -0.51 ps at tt, -0.22 ps at ss and 1.1 ps at ff. ICP brings the loop
* gain of the slow and fast corners towards the typical one.
* vctrl_lock is near where the band runs at 4 GHz in the loop (loop bench runs of 20
* cycles at trims 38, 41 and 30 settled at 0.3370 V at tt, 0.2745 V at ss and 0.3797 V
* at ff, and at the codes below at 0.3379, 0.2747 and 0.3798 V), and vctrl0 starts the
* ring slow, by 4 to 25 ps at the first compared edge in those runs.
.param band = {cap_scale > 1.1 ? 7 : (cap_scale < 0.9 ? 48 : 20)}
.param vctrl_lock = {cap_scale > 1.1 ? 0.2745 : (cap_scale < 0.9 ? 0.3797 : 0.3370)}
.param vctrl_slow = {cap_scale > 1.1 ? 0.0030 : (cap_scale < 0.9 ? 0.0025 : 0.0025)}
.param vctrl0 = {vctrl_lock - vctrl_slow}
.param icp = {cap_scale > 1.1 ? 3 : (cap_scale < 0.9 ? 0 : 1)}
.param trim = {cap_scale > 1.1 ? 39 : (cap_scale < 0.9 ? 27 : 30)}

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
