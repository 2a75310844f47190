#!/bin/sh
# Runs the self-test logic's bench around the receiver model and its reset test in Icarus

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "logic.sh: give an output folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out" || exit 2
out=$(cd "$out" && pwd)

status=0

# Prints the one "NAME = N" line of a log, and fails if there is none or more than one.
figure() {
  lines=$(grep -E "^$1 = " "$2")
  if [ "$(printf '%s\n' "$lines" | grep -cE "^$1 = [0-9]+\$")" -ne 1 ] \
      || [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic.sh: no single $1 line in $2" >&2
    return 1
  fi
  printf '%s\n' "$lines"
}

# Compile and run
run() {
  name=$1
  shift
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "logic.sh: $name does not compile" >&2
    return 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  code=$?
  grep -vE '^[A-Za-z_]+ = |\$finish called' "$out/$name.log"
  if [ $code -ne 0 ]; then
    echo "logic.sh: $name stopped with exit code $code" >&2
    return 1
  fi
}

cd "$root" || exit 2

if run logic_tb benches/logic_tb.sv model/receiver_model.sv rtl/self_test.sv; then
  figure failures "$out/logic_tb.log" > "$out/failures.txt" || status=1
else
  status=1
fi

if run logic_reset_tb benches/logic_reset_tb.sv rtl/self_test.sv; then
  figure reset_unknowns "$out/logic_reset_tb.log" > "$out/reset_unknowns.txt" || status=1
else
  status=1
fi

# Figures last, and only when both benches ran and printed theirs
if [ $status -ne 0 ]; then
  exit 1
fi
cat "$out/failures.txt" "$out/reset_unknowns.txt"
