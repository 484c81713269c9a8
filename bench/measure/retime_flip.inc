* Flip offsets of the flop: reads the shell variables orpass, orfail, ofpass and offail from retime_capture.inc
if $?retime_capture_failed
  echo "retime measurement failed: a flop run of the search was not measured"
else
  if $?orpass*$?orfail*$?ofpass*$?offail = 0
    echo "retime measurement failed: the search saw no capture or no miss of a data edge"
  else
    let flipr = ($orpass + $orfail)/2
    let flipf = ($ofpass + $offail)/2
    set flipr = "$&flipr"
    set flipf = "$&flipf"
    let flip_rise_ps = flipr*1e12
    let flip_fall_ps = flipf*1e12
    echo "flip_rise_ps = $&flip_rise_ps"
    echo "flip_fall_ps = $&flip_fall_ps"
  end
end
