#!/bin/sh
# Logic bench: the self-checking bench around the MDLL model in Verilator,
# then the reset test in Icarus. Prints failures and unknown_outputs.
set -u

root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic/run}
mkdir -p "$out"

rtl="rtl/jurtick_pkg.sv rtl/jurtick_sync.sv rtl/jurtick_reset_sync.sv rtl/jurtick_lor.sv
     rtl/jurtick_seq.sv rtl/jurtick_regs.sv rtl/jurtick_ctrl.sv"

# the model's package first, its own bench left out
model="model/mdll_pkg.sv $(ls model/mdll_*.sv 2>/dev/null | grep -v -e '/mdll_pkg.sv$' -e '/mdll_tb.sv$' | tr '\n' ' ')"

fail() {
  echo "logic bench: $1" >&2
  exit 1
}

[ -f model/mdll_model.sv ] || fail "model/mdll_model.sv is missing"
[ -f model/mdll_params.svh ] || fail "model/mdll_params.svh is missing"

# Verilator bench
verilator --binary --timing --assert -Wno-fatal --build-jobs 2 -Imodel \
  --top-module tb_logic -Mdir "$out/obj_logic" -o tb_logic \
  $rtl $model bench/logic/tb_logic.sv > "$out/verilator.log" 2>&1 \
  || fail "Verilator build failed, see $out/verilator.log"

# A failed assertion, in the logic or in the model, counts as a failed check
# and the bench runs on, so every case still reports.
"$out/obj_logic/tb_logic" +verilator+error+limit+100000 > "$out/bench.log" 2>&1
status=$?
grep -v -e '^-' -e '^failures = ' -e 'Assertion failed' "$out/bench.log"
grep 'Assertion failed' "$out/bench.log" | sed 's/^\[[0-9]*\] //' | cut -d: -f1-3 | sort | uniq -c
[ $status -eq 0 ] || fail "bench exited with $status"
checks=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
[ -n "$checks" ] || fail "no failures figure"
assertions=$(grep -c 'Assertion failed' "$out/bench.log")
echo "failed checks $checks, failed assertions $assertions"
echo "failures = $((checks + assertions))"

# Icarus reset test
iverilog -g2012 -gsupported-assertions -o "$out/reset.vvp" $rtl bench/logic/tb_reset.sv \
  > "$out/iverilog.log" 2>&1 || fail "Icarus build failed, see $out/iverilog.log"
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || fail "reset test exited with $?"
grep -v -e '\$finish called' "$out/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log" || fail "no unknown_outputs figure"

exit 0
