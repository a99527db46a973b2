#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=${1:-$root/build/ventap_seq_gates.spice}
mkdir -p "$(dirname "$out")"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# write_spice follows the port order of the cell modules, and the Liberty
# order differs from the SPICE order, so the cells are redeclared from the
# SPICE subcircuits (supply pins dropped) before the netlist is written
awk 'tolower($1) == ".subckt" && $2 ~ /^sg13g2_/ {
    ports = $3
    for (i = 4; i <= NF - 2; i++) ports = ports ", " $i
    printf "module %s(%s);\n  input %s;\nendmodule\n", $2, ports, ports
}' "$cells/spice/sg13g2_stdcell.spice" > "$work/cells.v"

yosys -q -l "$work/synth.log" -p "
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top ventap_seq $root/rtl/ventap_seq.sv
synth -top ventap_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _
opt_clean -purge
check -assert
tee -o $work/stat.txt stat -liberty $liberty
read_verilog -overwrite -lib $work/cells.v
setattr -mod -unset top ventap_seq
write_spice -neg vss -pos vdd $work/gates.spice
"

# supply pins on every cell and at the end of the subcircuit ports
awk '$1 ~ /^X/ && $NF ~ /^sg13g2_/ { $NF = "vdd vss " $NF }
     $1 == ".SUBCKT" { $0 = $0 " vdd vss" }
     { print }' "$work/gates.spice" > "$out"
grep -E "cells$|Chip area" "$work/stat.txt" | sed 's/^ */ventap_seq: /'
