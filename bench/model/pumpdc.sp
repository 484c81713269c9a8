Pump currents against VCTRL for each range code, trim ends, VPRE and VCEN
* The script puts the corner's header and the cells ahead of these lines.

* supplies and forced control voltage
Vdd VDD 0 {vdd}
Vc VCTRL 0 {vdd/2}

* iref, dbias and pump as in the loop
XI VDD IBN IBP VPRE VCEN VDD 0 iref
XB VCTRL VBN VBP IREP VDD 0 dbias
XP UP UPB DN DNB VCTRL IREP IBN IBP T5 T4 T3 T2 T1 T0 C1 C0 VDD VDD 0 pump
Cwbn VBN 0 {wire_cap}
Cwbp VBP 0 {wire_cap}

* static switch and code levels, UP on, TRIM 32, ICP 01
Vup UP 0 {vdd}
Vupb UPB 0 0
Vdn DN 0 0
Vdnb DNB 0 {vdd}
Vt5 T5 0 {vdd}
Vt4 T4 0 0
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Vc1 C1 0 0
Vc0 C0 0 {vdd}

.options rshunt=1e10

.control
set num_threads=1
op
let vd = v(vdd)
let vpre = v(vpre)
let vcen = v(vcen)
let vlo = 0.15
let vhi = vd - 0.15
* Each sweep takes 20 steps and is read at its ends and middle, because at
* ff a two-step sweep lost convergence at the top, where the pump's replica
* reference switches over to VHI.
let vst = (vhi - vlo)/20
set vd_s = "$&vd"
set vlo_s = "$&vlo"
set vhi_s = "$&vhi"
set vst_s = "$&vst"
echo "vpre $&vpre" > pumpdc.txt
echo "vcen $&vcen" >> pumpdc.txt
echo "vdd $&vd" >> pumpdc.txt

* UP and DN current at three control voltages for each range code
foreach code 0 1 2 3
  if $code = 0
    alter Vc1 0
    alter Vc0 0
  end
  if $code = 1
    alter Vc1 0
    alter Vc0 $vd_s
  end
  if $code = 2
    alter Vc1 $vd_s
    alter Vc0 0
  end
  if $code = 3
    alter Vc1 $vd_s
    alter Vc0 $vd_s
  end
  alter Vup $vd_s
  alter Vupb 0
  alter Vdn 0
  alter Vdnb $vd_s
  dc Vc $vlo_s $vhi_s $vst_s
  let iu = i(vc)
  let iu0 = iu[0]
  let iu1 = iu[10]
  let iu2 = iu[20]
  echo "up $code $&iu0 $&iu1 $&iu2" >> pumpdc.txt
  alter Vup 0
  alter Vupb $vd_s
  alter Vdn $vd_s
  alter Vdnb 0
  dc Vc $vlo_s $vhi_s $vst_s
  let id = -i(vc)
  let id0 = id[0]
  let id1 = id[10]
  let id2 = id[20]
  echo "dn $code $&id0 $&id1 $&id2" >> pumpdc.txt
end

* DN current at the trim ends, ICP 01
alter Vc1 0
alter Vc0 $vd_s
alter Vt5 0
dc Vc $vlo_s $vhi_s $vst_s
let id = -i(vc)
let id0 = id[0]
let id1 = id[10]
let id2 = id[20]
echo "trim0 1 $&id0 $&id1 $&id2" >> pumpdc.txt
alter Vt5 $vd_s
alter Vt4 $vd_s
alter Vt3 $vd_s
alter Vt2 $vd_s
alter Vt1 $vd_s
alter Vt0 $vd_s
dc Vc $vlo_s $vhi_s $vst_s
let id = -i(vc)
let id0 = id[0]
let id1 = id[10]
let id2 = id[20]
echo "trim63 1 $&id0 $&id1 $&id2" >> pumpdc.txt
echo "done" >> pumpdc.txt
.endc
.end
