#!/usr/bin/env bash
# ======================================================================
# stability.sh  the stability bench as four ngspice runs that hand on their node voltages
# ======================================================================
# ngspice solves the operating point again from the start for every ac, and from the deck's
# nodesets alone the whole DAC converges only by gmin stepping, 5 to 7 s a point, or by the
# transient fallback. So the bench runs in stages, each a deck of its own on the same header,
# netlist and circuit (benches/stability.spice), hence the same mismatch draws:
#   start   the operating point at code 0 from the nodesets of benches/start.spice
#   code0   the four loops at code 0 from its node voltages, then a step in time to code 32
#   code32  the loops at code 32 from the node voltages at the end of that step, then to 63
#   code63  the loops at code 63 and the auxamp tail headroom
# Each stage writes its last node voltages with wrnodev, as .ic lines, and the next stage
# takes them as .nodeset lines on every node. The figures are those that the loops print.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:?stability.sh runs under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
for file in "$header" "$netlist" "$root/benches/stability.spice" "$root/benches/start.spice" \
            "$root/benches/stability_op.spice" "$root/benches/stability_loops.spice"; do
  [ -f "$file" ] || { echo "stability.sh: missing $file" >&2; exit 1; }
done
cd "$run"

fail() { echo "stability.sh: $*" >&2; exit 1; }

# stage NAME CODE_FROM CODE_TO CONTROL [START]
stage() {
  local name=$1 from=$2 to=$3 control=$4 start=${5:-}
  {
    echo "stability: $name, code $from to $to"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/benches/fixture.spice"
    echo ".param code_from=$from code_to=$to"
    echo ".include $root/benches/stability.spice"
    if [ -n "$start" ]; then
      grep -q '^\.ic ' "$start" || fail "$start holds no node voltages"
      sed -n 's/^\.ic /.nodeset /p' "$start"
    else
      # the core's working-state nodesets, at the leaf cells' paths of this bench
      sed -n 's/xdut\.xcore\.//g; /^\.nodeset /p' "$root/benches/start.spice"
    fi
    echo ".include $root/benches/$control"
    echo ".end"
  } > "$name.sp"
  rm -f next.ic
  local status=0
  ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?
  cat "$name.log"
  [ "$status" -eq 0 ] || fail "ngspice exited with $status in $name, see $run/$name.log"
  if grep -qiE '^\s*error|timestep too small|simulation\(s\) aborted' "$name.log"; then
    fail "ngspice reported an error in $name, see $run/$name.log"
  fi
}

# Every loop stage prints eight phase margins, two output ends by four loops.
margins() {
  local found
  found=$(grep -cE '^([a-z]+[0-9]*\.)?phase_margin_deg += ' "$1.log" || true)
  [ "$found" -eq 8 ] || fail "$1 printed $found phase margins, not 8"
}

# hand_on NAME NEXT: the node voltages that stage NAME wrote start the stage at code NEXT
hand_on() {
  [ -s next.ic ] || fail "$1 wrote no node voltages"
  mv next.ic "code$2.ic"
}

stage start 0 0 stability_op.spice
hand_on start 0

for step in "0 32" "32 63" "63 63"; do
  read -r code next <<< "$step"
  stage "code$code" "$code" "$next" stability_loops.spice "code$code.ic"
  margins "code$code"
  if [ "$next" != "$code" ]; then
    hand_on "code$code" "$next"
  fi
done
grep -qE '^([a-z]+[0-9]*\.)?tail_margin_cas += ' code63.log || fail "code63 printed no tail headroom"
