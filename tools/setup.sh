#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  installs and checks the tools that the project uses
# ----------------------------------------------------------------------------
set -euo pipefail

# The machine image carries ngspice 45 with OSDI, the ASAP7 kit, signoff,
# Verilator 5 and Icarus Verilog 13; the compilers, the two logic
# simulators, FFTW, Catch2 and GNU time come from Debian when they are
# missing.
# The libraries are looked for by their headers, because a package can be
# registered by dpkg after its files were removed.
fftw_header=/usr/include/fftw3.h
catch2_header=/usr/include/catch2/catch_test_macros.hpp

need_apt=()
command -v g++       >/dev/null 2>&1 || need_apt+=(g++)
command -v make      >/dev/null 2>&1 || need_apt+=(make)
command -v verilator >/dev/null 2>&1 || need_apt+=(verilator)
command -v iverilog  >/dev/null 2>&1 || need_apt+=(iverilog)
[ -x /usr/bin/time ]                 || need_apt+=(time)
[ -f "$fftw_header" ]                || need_apt+=(libfftw3-dev)
[ -f "$catch2_header" ]              || need_apt+=(libcatch2-dev)
if [ "${#need_apt[@]}" -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q --reinstall "${need_apt[@]}"
fi

for tool in ngspice signoff g++ make verilator iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: required tool '$tool' is not installed" >&2
        exit 1
    fi
done
for header in "$fftw_header" "$catch2_header"; do
    if [ ! -f "$header" ]; then
        echo "setup: required header '$header' is not installed" >&2
        exit 1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ]; then
    echo "setup: the ASAP7 kit is missing under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
