#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# logic_power.sh: hawq_logic pin loads and power at a corner
# -----------------------------------------------------------------------------
#
# Usage: benches/logic_power.sh CORNER FOLDER [VCD SCOPE CKL_PERIOD_NS]

set -euo pipefail

if [[ $# -ne 2 && $# -ne 5 ]]; then
  echo "usage: logic_power.sh CORNER FOLDER [VCD SCOPE CKL_PERIOD_NS]" >&2
  exit 1
fi
corner=$1
folder=$2
vcd=${3:-}
scope=${4:-}
period_ns=${5:-}

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/asap7
library_dir=$platform/lib/NLDM
adder_map=$flow_home/platforms/common/lcu_kogge_stone.v
abc_script=$flow_home/scripts/abc_speed.script

# RVT cells of the stock flow at the corner's process
case $corner in
  tt) process=TT ;;
  ss) process=SS ;;
  ff) process=FF ;;
  *) echo "no ASAP7 library for corner '$corner'" >&2; exit 1 ;;
esac
seq_lib=$library_dir/asap7sc7p5t_SEQ_RVT_${process}_nldm_220123.lib
comb_libs=(
  "$library_dir/asap7sc7p5t_SIMPLE_RVT_${process}_nldm_211120.lib.gz"
  "$library_dir/asap7sc7p5t_INVBUF_RVT_${process}_nldm_220122.lib.gz"
  "$library_dir/asap7sc7p5t_AO_RVT_${process}_nldm_211120.lib.gz"
  "$library_dir/asap7sc7p5t_OA_RVT_${process}_nldm_211120.lib.gz"
)
for input in "$seq_lib" "${comb_libs[@]}" "$adder_map" "$abc_script"; do
  if [[ ! -f $input ]]; then
    echo "missing flow file $input" >&2
    exit 1
  fi
done
if [[ -n $vcd && ! -s $vcd ]]; then
  echo "missing or empty activity file $vcd" >&2
  exit 1
fi

mkdir -p "$folder"
work=$(cd "$folder" && pwd)

# Synthesis, once a folder, with the stock flow's adder map and ABC script
# abc hangs when TMPDIR is a long path, so it is set to /tmp. The state
# machines keep their RTL encoding and each flop is named after the register
# bit it holds, so that a replay can load the RTL's state into the flops.
if [[ ! -s $work/hawq_logic.v ]]; then
  abc_libs=""
  for library in "${comb_libs[@]}"; do
    abc_libs+=" -liberty $library"
  done
  printf 'set_driving_cell BUFx2_ASAP7_75t_R\nset_load 3.898\n' > "$work/abc.constr"
  abc_command="abc -script $abc_script -constr $work/abc.constr -D 700$abc_libs"
  abc_command+=" -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*"
  export TMPDIR=/tmp
  if ! yosys -q -l "$work/yosys.log" -p "
    read_slang $root/rtl/*.sv;
    synth -top hawq_logic -flatten -nofsm -extra-map $adder_map;
    rename -wire -suffix _reg t:\$_*DFF*;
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
fi

# Gate-level replay of the run's logic ports
# A VCD of the RTL names almost none of the netlist's pins, so the netlist
# is simulated on the same inputs and its own VCD gives the activity.
replay=""
gate_vcd=""
gate_scope=""
if [[ -n $vcd ]]; then
  if ! replay=$("${PYTHON:-python3}" "$root/benches/logic_replay.py" \
                  "$vcd" "$scope" "$work/hawq_logic.v" "$work/replay" 2>&1); then
    echo "gate-level replay failed" >&2
    echo "$replay" | tail -n 20 >&2
    exit 1
  fi
  echo "$replay" > "$work/replay.log"
  gate_vcd=$(echo "$replay" | awk '$1 == "replay_vcd" { print $2 }')
  gate_scope=$(echo "$replay" | awk '$1 == "replay_scope" { print $2 }')
  if [[ ! -s $gate_vcd || -z $gate_scope ]]; then
    echo "the replay named no activity file" >&2
    exit 1
  fi
fi

# Pin loads, and power from the replay's activity
if ! output=$(HAWQ_NETLIST="$work/hawq_logic.v" \
               HAWQ_LIBERTY="$seq_lib ${comb_libs[*]}" \
               HAWQ_VCD="$gate_vcd" \
               HAWQ_SCOPE="$gate_scope" \
               HAWQ_CKL_PERIOD_NS="$period_ns" \
               HAWQ_REPORT="$work/power.rpt" \
               sta -no_init -no_splash -exit "$root/flow/logic_power.tcl" 2>&1); then
  echo "OpenSTA failed" >&2
  echo "$output" | grep -v '^Warning' | tail -n 20 >&2
  exit 1
fi
echo "$output" > "$work/sta.log"

echo "$replay" | awk '$2 == "=" && $1 ~ /^replay_/ { printf "logic_%s = %s\n", $1, $3 }'
echo "$output" | awk '
  $1 == "port" { port = $2 }
  $1 == "Pin" && $2 == "capacitance:" { split($3, range, "-"); printf "pin_cap_ff %s %s\n", port, range[2] }
  $1 == "root_buffer_ff" { printf "pin_cap_ff clock_root %s\n", $2 }
  $1 == "annotated_pct" { printf "logic_annotated_pct = %s\n", $2 }
  $1 == "total_power_w" { printf "logic_power_mw = %.4f\n", $2 * 1000.0 }
'
