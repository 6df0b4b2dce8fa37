#!/bin/sh
set -eu

view=${1:-rtl}
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

case $view in
  rtl)
    sources="rtl/chop_ctrl.sv"
    ;;
  gates)
    cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    sources="build/logic/chop_ctrl_gates.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v"
    for file in $sources; do
      test -s "$file" || { echo "missing $file (run make synth)" >&2; exit 1; }
    done
    ;;
  *)
    echo "unknown view $view" >&2
    exit 2
    ;;
esac

# Figures are printed only from a run that finished
image=$work/chop_ctrl_tb_$view.vvp
log=$work/chop_ctrl_tb_$view.log
rm -f "$image" "$log"
# The kit's cell models draw one known complaint about their specify blocks
iverilog -g2012 -o "$image" -s chop_ctrl_tb tb/chop_ctrl_tb.sv $sources 2> "$work/compile_$view.log" || {
  cat "$work/compile_$view.log" >&2
  exit 1
}
grep -v 'sorry: ifnone with an edge-sensitive path' "$work/compile_$view.log" >&2 || true
vvp -n "$image" > "$log"
grep -q '^failures = [0-9][0-9]*$' "$log" && grep -q '^x_after_reset = [0-9][0-9]*$' "$log" || {
  grep -v ' = ' "$log" >&2
  echo "the $view bench did not finish" >&2
  exit 1
}
cat "$log"
