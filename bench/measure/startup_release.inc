* Later ring release of the two hold runs; reads the shell variables hold_worst and hold_runs
if $hold_runs = 2
  echo "hold_release_ns = $hold_worst"
else
  echo "startup measurement failed: hold_release_ns needs both hold runs, $hold_runs measured"
end
