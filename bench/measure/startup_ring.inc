* Lower ring frequency of the two reference-stop runs; reads the shell variables ring_min and ring_runs
if $ring_runs = 2
  echo "ring_min_ghz = $ring_min"
else
  echo "startup measurement failed: ring_min_ghz needs both reference-stop runs, $ring_runs measured"
end
