#!/bin/bash
# Controller reset test in Icarus

set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
status=0
total=0

die() {
    echo "ctrl_reset: error: $*" >&2
    echo "failures = $((total + 1))"
    exit 1
}

# Run one compiled bench and add its failure count
run_bench() {
    local name=$1 image=$2 count
    echo "running the $name bench"
    vvp -n "$image" > "$work/$name.log" 2>&1 || die "$name bench did not finish (see $work/$name.log)"
    sed -e 's/^failures = /failures in this bench: /' -e "s/^/  $name: /" "$work/$name.log"
    count=$(grep -c '^failures = [0-9][0-9]*$' "$work/$name.log")
    [ "$count" = 1 ] || die "$name bench printed $count failure counts"
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$name.log")
    total=$((total + count))
}

cd "$root" || die "no checkout at $root"

# RTL
echo "building the RTL bench in $work"
iverilog -g2012 -o "$work/rtl.vvp" rtl/tb_ctrl_reset.sv rtl/taiga_ctrl.sv \
    || die "RTL bench did not compile"
run_bench rtl "$work/rtl.vvp"

# Synthesised netlist
echo "synthesising the controller"
mkdir -p build/ctrl
TMPDIR=/tmp yosys -q -s rtl/synth.ys > "$work/yosys.log" 2>&1 || die "synthesis failed (see $work/yosys.log)"

# Icarus rejects the kit's specify blocks, which hold only zero delays and
# timing checks, so strip them and drive each delayed_ net from its pin.
echo "preparing the standard-cell models"
python3 - "$cells/sg13g2_stdcell.v" "$work/sg13g2_stdcell.v" <<'PYTHON' || die "can't prepare the cell models"
import re
import sys

text = open(sys.argv[1]).read()
text, blocks = re.subn(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)

def drive(match):
    names = [name.strip() for name in match.group(1).split(",")]
    return "\n".join(f"\twire {name} = {name[len('delayed_'):]};" for name in names)

text = re.sub(r"^\s*wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", drive, text, flags=re.M)
if blocks == 0:
    sys.exit("no specify blocks found; the models have changed")
open(sys.argv[2], "w").write(text)
print(f"  removed {blocks} specify blocks")
PYTHON

echo "building the gate-level bench"
iverilog -g2012 -o "$work/gates.vvp" rtl/tb_ctrl_reset.sv build/ctrl/taiga_ctrl.v \
    "$work/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" || die "gate-level bench did not compile"
run_bench gates "$work/gates.vvp"

echo "failures = $total"

exit $status
