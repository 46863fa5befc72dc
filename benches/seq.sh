#!/usr/bin/env bash
# Sequencer benches in Icarus: tb_saver_seq on the RTL, then on the gate-level netlist with
# the kit's cell models. Prints each failed check, then one line "failures = N" (both runs).
# Exit 0 once both benches have run, whatever they found; 2 when a bench cannot run.
set -u -o pipefail
cd "$(dirname "$0")/.."

die() {
    echo "seq.sh: $*" >&2
    exit 2
}

rtl=rtl/saver_seq.sv
gate=build/saver_seq.v
tb=benches/tb_saver_seq.sv

for tool in iverilog vvp yosys make python3 timeout; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$rtl" "$tb" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$f" ] || die "missing $f"
done

work=$(mktemp -d /tmp/seq.XXXXXX) || die "no scratch folder"
trap 'rm -rf "$work"' EXIT

total=0

# run NAME SOURCES...: compile, simulate, add the bench's failure count
run() {
    local name=$1 n nfail
    shift
    iverilog -g2012 -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1 ||
        { cat "$work/$name.compile.log" >&2; die "iverilog failed ($name)"; }
    timeout 600 vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 ||
        { tail -n 20 "$work/$name.log" >&2; die "vvp failed ($name)"; }
    sed -n "s/^FAIL: /$name: /p" "$work/$name.log"
    [ "$(grep -c '^failures = ' "$work/$name.log")" -eq 1 ] || die "no result from the $name bench"
    n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/$name.log")
    [ -n "$n" ] || die "unparsed result from the $name bench"
    nfail=$(grep -c '^FAIL: ' "$work/$name.log")
    [ "$nfail" -eq "$n" ] || die "$name bench reports $n failures but printed $nfail"
    total=$((total + n))
}

run rtl "$tb" "$rtl"

# Gate level: bring the netlist up to date with the RTL first.
TMPDIR=/tmp make -s -f Makefile.seq "$gate" >"$work/synth.log" 2>&1 ||
    { tail -n 20 "$work/synth.log" >&2; die "synthesis failed"; }
run gate -DFUNCTIONAL -DUNIT_DELAY=#1 "$tb" "$gate" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

echo "failures = $total"
