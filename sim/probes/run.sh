#!/bin/sh
# Run one design probe at one corner
set -eu
probe=$1
corner=$2
netlist=$(realpath "$3")
: "${PDK_ROOT:=/opt/pdk}"

# split the corner name: process, temperature, supply
model=${corner%%_*}
rest=${corner#*_}
temp=$(echo "${rest%_*}" | sed 's/^m/-/')
vdd=$(echo "${rest#*_}" | sed 's/v/./')
case "$model" in tt|ss|ff|sf|fs) ;; *) echo "probe: unknown corner $corner" >&2; exit 1 ;; esac

# write the corner lines beside a copy of the netlist
dir=build/probes/$probe/$corner
mkdir -p "$dir"
cp "$netlist" "$dir/ohmic_pair.spice"
cat > "$dir/corner.spice" <<END
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $model
.temp $temp
.param vdd=$vdd
END
echo "set num_threads=1" > "$dir/.spiceinit"

# run and print the measured lines
cp "sim/probes/$probe.spice" "$dir/"
echo "probe: $probe at $corner"
(cd "$dir" && ngspice -b "$probe.spice" > "$probe.out" 2>&1) || { tail -5 "$dir/$probe.out"; exit 1; }
grep -E '^[a-z_]+ = ' "$dir/$probe.out" | sed 's/^/  /'
test "$(grep -cE '^[a-z_]+ = -?[0-9]' "$dir/$probe.out")" -ge 2 || { echo "probe: no figures from $probe at $corner" >&2; exit 1; }
