#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# logic_power.sh: hawq_logic power on ASAP7 typical cells
# -----------------------------------------------------------------------------
#
# Usage: benches/logic_power.sh [ckl period in ns, default 2.0] [folder to keep]

set -euo pipefail

period_ns=${1:-2.0}
keep=${2:-}

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/asap7
library_dir=$platform/lib/NLDM
adder_map=$flow_home/platforms/common/lcu_kogge_stone.v
abc_script=$flow_home/scripts/abc_speed.script

# Typical RVT cells of the stock flow
seq_lib=$library_dir/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
comb_libs=(
  "$library_dir/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
  "$library_dir/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"
  "$library_dir/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"
  "$library_dir/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz"
)
for input in "$seq_lib" "${comb_libs[@]}" "$adder_map" "$abc_script"; do
  if [[ ! -f $input ]]; then
    echo "missing flow file $input" >&2
    exit 1
  fi
done

if [[ -n $keep ]]; then
  mkdir -p "$keep"
  work=$(cd "$keep" && pwd)
else
  work=$(mktemp -d /tmp/hawq_logic_power.XXXXXX)
  trap 'rm -rf "$work"' EXIT
fi

# Synthesis, with the stock flow's adder map and ABC script
# abc hangs when TMPDIR is a long path, so it is set to /tmp.
abc_libs=""
for library in "${comb_libs[@]}"; do
  abc_libs+=" -liberty $library"
done
period_ps=$(awk -v ns="$period_ns" 'BEGIN { if (ns + 0 <= 0) exit 1; printf "%d", ns * 1000 }') || {
  echo "bad ckl period $period_ns" >&2
  exit 1
}
printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$work/abc.constr"
abc_command="abc -script $abc_script -constr $work/abc.constr -D $period_ps$abc_libs"
abc_command+=" -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*"
export TMPDIR=/tmp
if ! yosys -q -l "$work/yosys.log" -p "
  read_slang $root/rtl/*.sv;
  synth -top hawq_logic -flatten -extra-map $adder_map;
  dfflibmap -liberty $seq_lib;
  $abc_command;
  hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L;
  setundef -zero;
  splitnets;
  opt_clean -purge;
  tee -q -o $work/cells.txt stat -liberty $seq_lib $abc_libs;
  write_verilog -noattr -noexpr -nohex -nodec $work/hawq_logic.v
" > /dev/null 2>&1; then
  echo "synthesis failed" >&2
  tail -n 20 "$work/yosys.log" >&2
  exit 1
fi

if grep -q '\$_' "$work/hawq_logic.v"; then
  echo "unmapped cells left in the netlist" >&2
  exit 1
fi

# Power
if ! output=$(HAWQ_NETLIST="$work/hawq_logic.v" \
               HAWQ_LIBERTY="$seq_lib ${comb_libs[*]}" \
               HAWQ_CKL_PERIOD_NS="$period_ns" \
               HAWQ_REPORT="$work/power.rpt" \
               sta -no_init -no_splash -exit "$root/flow/logic_power.tcl" 2>&1); then
  echo "OpenSTA failed" >&2
  echo "$output" | grep -v '^Warning' | tail -n 20 >&2
  exit 1
fi
echo "$output" > "$work/sta.log"

total_w=$(echo "$output" | awk '$1 == "total_power_w" { print $2 }')
if [[ -z $total_w ]]; then
  echo "OpenSTA gave no total power" >&2
  exit 1
fi

awk -v watts="$total_w" 'BEGIN { printf "logic_power_mw = %.4f\n", watts * 1000.0 }'
