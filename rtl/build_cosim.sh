#!/usr/bin/env bash
# Verilator library for d_cosim
# Follows the steps of ngspice's vlnggen script, which only runs from an interactive ngspice.
set -euo pipefail

output=$1
shift
source_dir=/usr/local/share/ngspice/scripts/src
work=$(dirname "$output")/cosim_obj
rm -rf "$work"
mkdir -p "$work"

echo "verilating $*"
verilator --Mdir "$work" --prefix Vlng --cc "$@"

# list ports for the shim
for pair in IN:inputs OUT:outputs INOUT:inouts; do
  kind=${pair%%:*}
  file=$work/${pair##*:}.h
  echo "/* Generated code: do not edit. */" > "$file"
  sed -n -e "s/.*\bVL_${kind}\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p" "$work/Vlng.h" >> "$file"
done

echo "compiling the shim"
verilator --Mdir "$work" --prefix Vlng --CFLAGS "-I$source_dir" --CFLAGS -fpic --cc --build --exe \
  "$source_dir/verilator_main.cpp" "$source_dir/verilator_shim.cpp" "$@" > "$work/build.log"
g++ --shared "$work/verilator_shim.o" "$work/verilated.o" "$work/verilated_threads.o" "$work/Vlng__ALL.a" \
  -pthread -lpthread -o "$output"
echo "wrote $output"
