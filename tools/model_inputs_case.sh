#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_inputs_case.sh  copies a model run's inputs into tests/cases
# ----------------------------------------------------------------------------
set -euo pipefail

if [ "$#" -ne 2 ]; then
    echo "usage: bash tools/model_inputs_case.sh RUN_OUT CASE_DIR" >&2
    exit 2
fi
out=$1
case_dir=$2
files=(clock.txt clock_scalars.txt levels.txt offsets.txt preamp_dc.txt preamp_step.txt pulses.txt slicer.txt)

# one model run folder under the sign-off output
mapfile -t found < <(find "$out" -type d -name model_inputs)
if [ "${#found[@]}" -ne 1 ]; then
    echo "model_inputs_case: expected one model_inputs folder under $out, found ${#found[@]}" >&2
    exit 1
fi
source_dir=${found[0]}
for file in "${files[@]}"; do
    [ -s "$source_dir/$file" ] || { echo "model_inputs_case: $source_dir/$file is missing" >&2; exit 1; }
done

# Every file is replaced, so that none is left over from an older run.
rm -rf "$case_dir.part"
mkdir -p "$case_dir.part"
for file in "${files[@]}"; do
    {
        echo "# copied by make model-inputs-case from the model bench at tt"
        cat "$source_dir/$file"
    } >"$case_dir.part/$file"
done
rm -rf "$case_dir"
mv "$case_dir.part" "$case_dir"
echo "model_inputs_case: ${#files[@]} files from $source_dir into $case_dir"
