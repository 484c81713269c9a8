* Per-corner preset of the whole-loop decks, keyed on the corner's capacitor scale
* Band, trim and pump range stand in for the logic, which is not in the loop yet.
* vctrl_lock is where the preset band runs at 4 GHz in the loop; vctrl0 starts the ring slow.
.param band = {cap_scale > 1.1 ? 10 : (cap_scale < 0.9 ? 38 : 24)}
.param vctrl_lock = {cap_scale > 1.1 ? 0.42 : (cap_scale < 0.9 ? 0.34 : 0.38)}
.param vctrl0 = {cap_scale > 1.1 ? 0.383 : (cap_scale < 0.9 ? 0.30 : 0.348)}
.param icp = {cap_scale > 1.1 ? 2 : 1}
.param trim = 32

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
