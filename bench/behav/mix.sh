#!/usr/bin/env bash
# Closed loop at one corner (CORNER=tt, ss or ff) with the named blocks behavioural and every other block on transistors.
# Usage: bench/behav/mix.sh [DECK] -- BLOCK...   (DECK defaults to bench/loop/loop.sp; "all" swaps every block)
# Runs outside sign-off, in build/mix/<tag>, so a half-swapped loop never reaches a figure of record.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/bench/loop/loop.sp
if [ "${1:-}" != "--" ] && [ -n "${1:-}" ]; then deck=$root/$1; shift; fi
[ "${1:-}" = "--" ] && shift
blocks=" $* "
[ "$blocks" = " all " ] && blocks=" iref pfd pump lpf dline divider retime outbuf tap "
tag=$(basename "$deck" .sp)-${CORNER:-tt}-${TAG:-}$(echo $* | tr ' ' '_')
out=$root/build/mix/${tag:-none}
mkdir -p "$out"

cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

{
    echo "* $(head -1 "$deck") with behavioural:$blocks"
    case ${CORNER:-tt} in
        tt) echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"; echo ".temp 25"
            echo ".param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15e-15" ;;
        ss) echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"; echo ".temp 125"
            echo ".param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_cap=0.15e-15" ;;
        ff) echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm"; echo ".temp -40"
            echo ".param vdd=0.735 res_scale=0.8 cap_scale=0.8 wire_cap=0.15e-15" ;;
        *) echo "unknown corner ${CORNER}" >&2; exit 2 ;;
    esac
    for block in iref pfd pump lpf stage bank dbias mux dline divider retime outbuf tap; do
        if [[ $blocks == *" $block "* ]]; then
            echo ".include \"$root/bench/behav/$block.sp\""
        elif [ -f "$root/bench/behav/$block.sp" ] || [[ $blocks != *" dline "* ]]; then
            sed -n '/^\.subckt/,/^\.ends/p' "$root/spice/$block.sp"
        fi
    done
    sed -n '/^\.subckt/,/^\.ends/p' "$root/spice/mdll.sp"
    tail -n +2 "$deck" | grep -v '^\.include "[./]*spice/' | grep -vi '^\.end$' |
        sed "s#^\.include \"\([^/\"][^\"]*\)\"#.include \"$(dirname "$deck")/\1\"#"
    for setting in ${PARAMS:-}; do echo ".param $setting"; done
    echo ".end"
} > "$out/run.sp"

cd "$out"
SPICE_USERINIT_DIR=$out ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[a-z_]+ = ' run.log | grep -v '^t_\|^v_at\|^i_avg' || true
