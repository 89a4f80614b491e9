#!/usr/bin/env bash
# Runs one bench deck of bench/ at one named corner with plain ngspice, outside the sign-off tool:
# for the crossings that the locked corners do not hold (skewed process, fast and hot at low
# supply, passives against transistors), and for the schematic-only operating-point bench.
# Usage: tools/run_corner.sh CORNER BENCH [POST...]   (from the project's root, after `make netlist`)
# POST, where given, is the bench's post-processing command, run with SIGNOFF_DIR set to the run folder.
# Writes build/runs/CORNER/BENCH/{run.sp,run.log} and prints the deck's `name = value` lines,
# then those of the bench's post-processing where it has one. Exits non-zero when ngspice fails.
set -euo pipefail
corner=$1; bench=$2; shift 2; post=("$@")
root=$(pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
# name: fet-parameters passives temperature supply   (passives: typical, high or low)
case $corner in
  tt)            set -- tt typical 27 1.2 ;;
  ss_hot)        set -- ss high 70 1.14 ;;
  ss_cold)       set -- ss high 0 1.14 ;;
  ff_cold)       set -- ff low 0 1.32 ;;
  sf_cold)       set -- sf typical 0 1.14 ;;
  fs_cold)       set -- fs typical 0 1.14 ;;
  ff_hot)        set -- ff low 70 1.32 ;;
  ff_hot_lowv)   set -- ff low 70 1.14 ;;
  ss_cold_lowrc) set -- ss low 0 1.14 ;;
  ff_cold_highrc) set -- ff high 0 1.32 ;;
  *) echo "run_corner: unknown corner $corner" >&2; exit 2 ;;
esac
fet=$1; pas=$2; temp=$3; vdd=$4
case $pas in typical) pr=nom; rc=res_typical__cap_typical ;; high) pr=high; rc=res_high__cap_high ;; low) pr=low; rc=res_low__cap_low ;; esac
deck=bench/$bench.sp
[ -f "$deck" ] || { echo "run_corner: no deck $deck" >&2; exit 2; }
out=build/runs/$corner/$bench
rm -rf "$out"; mkdir -p "$out"
{
  echo "* $bench at $corner: $fet, passives $pas, $temp C, $vdd V (tools/run_corner.sh)"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  echo ".include $kit/continuous/parameters_fet_$fet.spice"
  echo ".include $kit/continuous/parameters_res_$pr.spice"
  echo ".include $kit/continuous/parameters_cap_$pr.spice"
  for f in global fet bjt diodes resistors capacitors; do echo ".include $kit/continuous/models_$f.spice"; done
  echo ".include $kit/corners/$fet.spice"
  echo ".include $kit/corners/$fet/specialized_cells.spice"
  echo ".include $kit/rescap/$rc.spice"
  echo ".include $kit/rescap/${rc}__lin.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd ftmax=5"
  for c in summer core cmfb bias; do echo ".include $root/build/xschem/$c.spice"; done
  sed -e '1d' -e "s#^\.include bench/#.include $root/bench/#" -e "s#^\.include spice/#.include $root/spice/#" "$deck"
} > "$out/run.sp"
cd "$out"
if ! ngspice -b run.sp > run.log 2>&1 || grep -qi "error\|aborted\|singular" run.log; then
  grep -i "error\|aborted\|singular" run.log | head -5 >&2
  echo "run_corner: ngspice failed: $out/run.log" >&2; exit 1
fi
grep -E '^[A-Za-z_0-9]+ = [-+0-9.eE]+$' run.log || true
cd "$root"
if [ ${#post[@]} -gt 0 ]; then SIGNOFF_DIR=$root/$out eval "${post[*]}"; fi
