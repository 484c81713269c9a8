* Device under test, its codes, loads and start of the agree decks
* The deck sets band, trim, vctrl_ic, vctrl_start, hold_on and t_hold, and the
* cosim includes drive the loop.

* code bits for the logic's inputs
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

* device under test and its loads
Xdut REF RSTB PRESET CENTRE PUMP_EN IREF_EN INJ START CLR B5 B4 B3 B2 B1 B0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ICP1 ICP0 RATIO1 RATIO0
+ CKOUT DIVCK LEAD WIN VCTRL VDD 0 mdll
Cload CKOUT 0 30f
.ic v(vctrl)={vctrl_ic}

* start value of VCTRL, held through the supply ramp when hold_on is 1
* The ramp couples VCTRL several millivolts down from its initial condition, more
* than a cycle's worth of error, so a bench switch of kit devices holds it until
* t_hold, before the ring is released.
Vstart VSTART 0 {vctrl_start}
Vhold HOLD 0 pwl(0 0 {t_ramp} {hold_on*vdd} {t_hold} {hold_on*vdd} {t_hold + 20p} 0)
Vholdb HOLDB 0 pwl(0 {(1 - hold_on)*vdd} {t_hold} {(1 - hold_on)*vdd} {t_hold + 20p} {vdd})
Nholdn VCTRL HOLD VSTART 0 nmos_rvt l=20n nfin=8
Nholdp VCTRL HOLDB VSTART VDDB pmos_rvt l=20n nfin=8
Cwhold VSTART 0 {wire_cap}
