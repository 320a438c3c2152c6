#!/usr/bin/env bash
# Build build/sac_ctrl.so, the SAC logic for d_cosim, from rtl/sac_ctrl.sv
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/sac_ctrl.vlnggen"
target="$root/build/sac_ctrl.so"

rm -rf "$work" "$target"
mkdir -p "$work"
cd "$work"

# vlnggen names its library after a .v source only, so a .sv source gives a file named
# just ".so" here. It also exits 0 when Verilator fails, so the file is the only proof.
ngspice -- vlnggen "$root/rtl/sac_ctrl.sv"
if [ ! -s .so ]; then
    echo "build_sac.sh: vlnggen left no library in $work" >&2
    exit 1
fi
mv .so "$target"
echo "built $target"
