#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
status=0

# compile, run, and require its figure line exactly once
simulate() {
  name=$1
  figure=$2
  shift 2
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "$name: compile failed"
    return 1
  fi
  timeout 300 vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  code=$?
  cat "$out/$name.log"
  if [ "$code" -ne 0 ]; then
    echo "$name: vvp ended with exit code $code"
    return 1
  fi
  if [ "$(grep -c -E "^$figure = [0-9]+\$" "$out/$name.log")" -ne 1 ]; then
    echo "$name: no single $figure line"
    return 1
  fi
}

simulate logic_bench bench_failures tests/logic/logic_bench.sv model/alyservoldo.sv rtl/ldo_seq.sv || status=1
simulate reset_test reset_failures tests/logic/reset_test.sv rtl/ldo_seq.sv || status=1
exit $status
