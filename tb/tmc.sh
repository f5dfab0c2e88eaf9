#!/bin/sh
# tmc: the controller's self-checking bench (Verilator) and reset test (Icarus)
#
# Run from the project's root. Objects and logs go to $SIGNOFF_DIR, or to build/tmc outside signoff.
# Prints "failures = N", "unknown_outputs = N" and "unregistered_outputs = N", each failed check above them, and
# exits non-zero when a tool fails or a figure is missing.

set -u
dir=${SIGNOFF_DIR:-build/tmc}
export TMPDIR=/tmp
mkdir -p "$dir" || exit 1
status=0

# figure NAME LOG: the one "NAME = N" line of LOG, else nothing
figure() {
  lines=$(grep -E "^$1 = [0-9]+\$" "$2")
  [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] && printf '%s\n' "$lines"
}

# self-checking bench around the model; the C++ is built as one unit at -O0, which builds and runs quickest
rm -rf "$dir/tb_obj"
if verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -j 2 \
     -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
     --top-module tmctl_tb -Mdir "$dir/tb_obj" -o tmctl_tb \
     rtl/tmctl.sv model/inslew_model.sv tb/tmctl_tb.sv >"$dir/verilator.log" 2>&1; then
  if "$dir/tb_obj/tmctl_tb" >"$dir/tmctl_tb.log" 2>&1; then
    grep '^FAIL ' "$dir/tmctl_tb.log"
    bench=$(figure failures "$dir/tmctl_tb.log")
    # the count printed must be the count of failed checks printed
    if [ -n "$bench" ] && [ "${bench#failures = }" = "$(grep -c '^FAIL ' "$dir/tmctl_tb.log")" ]; then
      echo "$bench"
    else
      tail -20 "$dir/tmctl_tb.log"
      echo "tmc: the bench printed no failures figure that matches its failed checks" >&2
      status=1
    fi
  else
    tail -20 "$dir/tmctl_tb.log"
    echo "tmc: the bench stopped with an error" >&2
    status=1
  fi
else
  tail -30 "$dir/verilator.log"
  echo "tmc: verilator failed" >&2
  status=1
fi

# reset test, four-state; tmctl takes the bench's timescale, as it has none
if iverilog -g2012 -Wall -Wno-timescale -o "$dir/tmctl_reset_tb.vvp" tb/tmctl_reset_tb.sv rtl/tmctl.sv \
     >"$dir/iverilog.log" 2>&1 && [ ! -s "$dir/iverilog.log" ]; then
  if vvp -n "$dir/tmctl_reset_tb.vvp" >"$dir/tmctl_reset_tb.log" 2>&1; then
    grep '^UNKNOWN ' "$dir/tmctl_reset_tb.log"
    reset=$(figure unknown_outputs "$dir/tmctl_reset_tb.log")
    if [ -n "$reset" ] && grep -q '^sampled 40 times$' "$dir/tmctl_reset_tb.log"; then
      echo "$reset"
    else
      tail -20 "$dir/tmctl_reset_tb.log"
      echo "tmc: the reset test did not finish its 40 samples" >&2
      status=1
    fi
  else
    tail -20 "$dir/tmctl_reset_tb.log"
    echo "tmc: the reset test stopped with an error" >&2
    status=1
  fi
else
  cat "$dir/iverilog.log"
  echo "tmc: iverilog failed or warned" >&2
  status=1
fi

# every output from a flop, on the synthesised netlist: zero-delay simulation cannot tell a decoded output apart
if yosys -q -l "$dir/yosys.log" -p "read_slang rtl/tmctl.sv; synth -top tmctl -flatten; write_json $dir/tmctl_synth.json" \
     >/dev/null 2>&1; then
  if python3 tools/flop_outputs.py "$dir/tmctl_synth.json" --top tmctl >"$dir/flop_outputs.log" 2>&1; then
    grep '^UNREGISTERED ' "$dir/flop_outputs.log"
    registered=$(figure unregistered_outputs "$dir/flop_outputs.log")
    if [ -n "$registered" ]; then
      echo "$registered"
    else
      cat "$dir/flop_outputs.log"
      echo "tmc: the registered-output check printed no figure" >&2
      status=1
    fi
  else
    cat "$dir/flop_outputs.log"
    echo "tmc: the registered-output check failed" >&2
    status=1
  fi
else
  tail -20 "$dir/yosys.log"
  echo "tmc: yosys failed" >&2
  status=1
fi

exit $status
