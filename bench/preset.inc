* Per-corner preset of the whole-loop decks, keyed on the corner's capacitor scale
* Band, trim and pump range stand in for the logic, which is not in the loop yet.
* The band holds 4 GHz near the middle of its control range. The trim nulls the
* static phase error that the loop settled to in runs at other codes, and ICP
* brings the loop gain of the slow and fast corners towards the typical one.
* vctrl_lock is near where the band runs at 4 GHz in the loop (loop bench runs of 13
* cycles with the window opened on the stage-1 tap settled at 0.3375 V at tt, 0.3798 V
* at ff and near 0.275 V at ss; with the window on the stage-4 tap the loop settled 1 to
* 2 mV higher), and vctrl0 starts the ring slow, by 11 to 25 ps at the first compared
* edge in those runs.
.param band = {cap_scale > 1.1 ? 7 : (cap_scale < 0.9 ? 48 : 20)}
.param vctrl_lock = {cap_scale > 1.1 ? 0.2747 : (cap_scale < 0.9 ? 0.3798 : 0.3376)}
.param vctrl_slow = {cap_scale > 1.1 ? 0.0030 : (cap_scale < 0.9 ? 0.0025 : 0.0025)}
.param vctrl0 = {vctrl_lock - vctrl_slow}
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
