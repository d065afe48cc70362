#!/bin/bash
# Compiles and runs the controller's Icarus benches from the project's root and prints their
# figures.
#   run.sh          all three: the hand-written bench, the bench on the model's vectors and the
#                   reset test; prints failures = N (hand-written plus vector cases) and
#                   unknown_outputs = N
#   run.sh figures  the same for the bench `logic` in signoff/welquad.toml, whose rows judge the
#                   figures: exits 0 once every bench ran and printed a figure that agrees with
#                   its exit status, whatever the figures are
#   run.sh bench    the hand-written self-checking bench alone (failures = N)
#   run.sh vectors  the bench on tests/cases/ctrl_vectors.txt alone (failures = N)
#   run.sh reset    the reset test alone (unknown_outputs = N)
#   run.sh gates [NETLIST]  all three on the flow's routed netlist (default
#                   build/flow/results/ihp-sg13g2/wq_ctrl/base/6_final.v), each cell replaced by
#                   Yosys with the function that the kit's Liberty gives it: the kit's Verilog
#                   cell models race under Icarus at zero delay (flops built of primitives that
#                   update in the clock's own time step), these don't
# Exits non-zero when a bench fails (but for `figures`), can't be compiled or run, or doesn't
# print its figure.
set -u
cd "$(dirname "$0")/../.."
which=${1:-all}
case "$which" in all|figures|gates|bench|vectors|reset) ;; *) echo "run.sh: unknown bench '$which'"; exit 2;; esac
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# the design under test: the RTL, or for `gates` the routed netlist's functional view
dut=(rtl/wq_ctrl.sv)
if [ "$which" = gates ]; then
  out=${SIGNOFF_DIR:-build/logic}/gates
  mkdir -p "$out"
  net=${2:-build/flow/results/ihp-sg13g2/wq_ctrl/base/6_final.v}
  lib=${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
  for f in "$net" "$lib"; do [ -s "$f" ] || { echo "run.sh: missing $f"; exit 1; }; done
  yosys -q -l "$out/yosys.log" -p "read_liberty -ignore_miss_func $lib; read_verilog $net; \
    hierarchy -check -top wq_ctrl; flatten; opt_clean; write_verilog -noattr $out/wq_ctrl_gates.v" \
    > /dev/null 2>&1 || { tail -n 20 "$out/yosys.log"; echo "run.sh: Yosys can't read $net"; exit 1; }
  dut=(-DGATES "$out/wq_ctrl_gates.v")
fi

# run_tb NAME FILE: compiles and runs one bench; its printout goes to $out/NAME.log
run_tb() {
  local name=$1 file=$2
  iverilog -g2012 -o "$out/$name.vvp" "$file" "${dut[@]}" > "$out/$name.compile.log" 2>&1 || {
    cat "$out/$name.compile.log"; echo "run.sh: $name does not compile"; return 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
}

# figure NAME KEY: the value printed as "KEY = N" in $out/NAME.log, or nothing
figure() {
  sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log" 2>/dev/null | tail -n 1
}

status=0
if [ "$which" != all ] && [ "$which" != figures ] && [ "$which" != gates ]; then
  case "$which" in
    bench)   run_tb tb_wq_ctrl tests/logic/tb_wq_ctrl.sv || status=1; log=tb_wq_ctrl ;;
    vectors) run_tb tb_vectors tests/logic/tb_vectors.sv || status=1; log=tb_vectors ;;
    reset)   run_tb tb_reset tests/logic/tb_reset.sv || status=1; log=tb_reset ;;
  esac
  cat "$out/$log.log" 2>/dev/null
  exit $status
fi

# rc_NAME: each bench's exit status
run_tb tb_wq_ctrl tests/logic/tb_wq_ctrl.sv; rc_hand=$?
run_tb tb_vectors tests/logic/tb_vectors.sv; rc_vec=$?
run_tb tb_reset tests/logic/tb_reset.sv; rc_unk=$?
# each bench's printout but its figure and its $fatal message (the totals below carry them)
for log in tb_wq_ctrl tb_vectors tb_reset; do
  echo "== $log"
  grep -v -E '^(failures|unknown_outputs) = |^FATAL: |^ +Time: ' "$out/$log.log" 2>/dev/null
done
hand=$(figure tb_wq_ctrl failures)
vec=$(figure tb_vectors failures)
unk=$(figure tb_reset unknown_outputs)
if [ -z "$hand" ] || [ -z "$vec" ] || [ -z "$unk" ]; then
  echo "run.sh: a bench printed no figure (hand-written '${hand}', vectors '${vec}', reset '${unk}')"
  exit 1
fi
echo "hand-written cases: $hand failures; vector cases: $vec failures"
echo "failures = $((hand + vec))"
echo "unknown_outputs = $unk"
# a bench passes with exit 0 and a figure of 0, fails with a non-zero exit and a figure over 0;
# anything else (a crash after its figure, an exit 0 with failures) is a broken run
for pair in "$rc_hand:$hand" "$rc_vec:$vec" "$rc_unk:$unk"; do
  rc=${pair%%:*}; n=${pair#*:}
  if [ "$rc" = 0 ] && [ "$n" = 0 ]; then continue; fi
  if [ "$rc" != 0 ] && [ "$n" -gt 0 ]; then status=1; continue; fi
  echo "run.sh: a bench's exit status ($rc) disagrees with its figure ($n)"
  exit 1
done
[ "$which" = figures ] && exit 0
exit $status
