#!/usr/bin/env bash
# Tool check and install
set -euo pipefail

# Install the Debian packages of any missing command
declare -A package=([tclsh]=tcl [ngspice]=ngspice [make]=make [patch]=patch [rsync]=rsync [git]=git
    [magic]=magic [netgen]=netgen-lvs [klayout]=klayout [iverilog]=iverilog [vvp]=iverilog [verilator]=verilator
    [g++]=g++)
missing=()
for command in "${!package[@]}"; do
    command -v "$command" >/dev/null 2>&1 || missing+=("${package[$command]}")
done
if ! echo 'package require tcltest 2' | tclsh >/dev/null 2>&1; then
    missing+=(tcl)
fi
if ! echo 'package require struct::list' | tclsh >/dev/null 2>&1; then
    missing+=(tcllib)
fi
if ((${#missing[@]})); then
    echo "install: apt-get install ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# The sign-off command and the kit come with the machine
command -v signoff >/dev/null 2>&1 || { echo "install: the signoff command is not on PATH" >&2; exit 1; }
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "install: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }

# The decoder flow needs OpenROAD and its flow scripts
for command in openroad yosys; do
    command -v "$command" >/dev/null 2>&1 || { echo "install: $command is not on PATH" >&2; exit 1; }
done
[ -d "${FLOW_HOME:-/nonexistent}/platforms/ihp-sg13g2" ] || { echo "install: FLOW_HOME does not hold the ihp-sg13g2 platform" >&2; exit 1; }
echo "install: tools present"
