* Preset band and control voltage, keyed on the corner's capacitor scale.
* They stand in for the band search of the logic, which is not built yet.
.param band = {cap_scale > 1.1 ? 10 : (cap_scale < 0.9 ? 38 : 24)}
.param vctrl0 = {cap_scale > 1.1 ? 0.383 : (cap_scale < 0.9 ? 0.30 : 0.348)}
.param band5 = {floor(band/32)}
.param band4 = {floor(band/16) - 2*floor(band/32)}
.param band3 = {floor(band/8) - 2*floor(band/16)}
.param band2 = {floor(band/4) - 2*floor(band/8)}
.param band1 = {floor(band/2) - 2*floor(band/4)}
.param band0 = {band - 2*floor(band/2)}
