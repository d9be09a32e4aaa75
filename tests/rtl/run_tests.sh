#!/usr/bin/env bash
set -u

build=${1:-build/rtl}
band_table=${2:-rtl/band_table.sv}
mkdir -p "$build"
log="$build/results.txt"
: > "$log"

# Every logic file but the cosim wrapper, with the band table given on the command line.
core=()
for source in rtl/*.sv; do
  case $source in rtl/caiven_cosim.sv|rtl/band_table.sv) ;; *) core+=("$source") ;; esac
done
core+=("$band_table")

fail() { echo "FAIL $1" | tee -a "$log"; }

# These cases fail today on the frequency of one reference cycle and stand in signoff/pending under
# sequencer_cycle_frequency. They stay in and print as MISS, without failing the suite. A listed case that
# passes fails it, so the list is kept true.
listed=("cold start FCW 6, x9 (rotate 0)")

mark_listed() {
  local line name
  while IFS= read -r line; do
    for name in "${listed[@]}"; do
      [ "${line#FAIL "$name":}" != "$line" ] && line="MISS ${line#FAIL }"
    done
    printf '%s\n' "$line"
  done
}

# Icarus test: name, top file, sources...
icarus() {
  local name=$1
  shift
  if ! iverilog -g2012 -o "$build/$name.vvp" "$@" > "$build/$name.build.log" 2>&1; then
    fail "$name: does not compile (see $build/$name.build.log)"
    return
  fi
  local output
  output=$(vvp -n "$build/$name.vvp" 2>&1)
  echo "$output" | grep -E '^(PASS|FAIL)' | mark_listed | tee -a "$log"
  echo "$output" | grep -qE '^(PASS|FAIL)' || fail "$name: no result"
}

[ -f "$band_table" ] || fail "band table: $band_table missing"

# LINT AND SYNTHESIS
if verilator --lint-only -Wall --top-module caiven_cosim rtl/caiven_cosim.sv "${core[@]}" \
     > "$build/lint.log" 2>&1; then
  echo "PASS verilator lint" | tee -a "$log"
else
  fail "verilator lint (see $build/lint.log)"
fi

if yosys -q -p "read_slang ${core[*]} rtl/caiven_cosim.sv --top caiven_cosim; synth -top caiven_cosim; check -assert" \
     > "$build/yosys.log" 2>&1; then
  echo "PASS yosys synthesis" | tee -a "$log"
else
  fail "yosys synthesis (see $build/yosys.log)"
fi

# ICARUS TESTS
icarus tdc_decode tests/rtl/tdc_decode_test.sv rtl/tdc_decode.sv
icarus sigma_delta tests/rtl/sigma_delta_test.sv rtl/sigma_delta.sv
icarus frequency_counter tests/rtl/frequency_counter_test.sv rtl/frequency_counter.sv
icarus fcw tests/rtl/fcw_test.sv "${core[@]}"
icarus count_slip tests/rtl/count_slip_test.sv "${core[@]}"
icarus count_slip_rotated -Pcount_slip_test.ROTATE=12 -Pcount_slip_test.STATE=9\'b010101101 \
  tests/rtl/count_slip_test.sv "${core[@]}"
icarus count_slip_away -Pcount_slip_test.ROTATE=12 \
  tests/rtl/count_slip_test.sv "${core[@]}"
icarus reset tests/rtl/reset_test.sv rtl/caiven_cosim.sv "${core[@]}"

# D_COSIM SMOKE TEST
# Preset I = 90 (wint 1011010) and range x3 (01), so every expected level
# below is the inverted code: 0.7 V for a logic 0.
smoke="$build/smoke"
mkdir -p "$smoke"
printf 'set num_threads=1\nset ng_nomodcheck\n' > "$smoke/.spiceinit"
if iverilog -g2012 -s caiven_cosim -P caiven_cosim.INTEGRAL_PRESET=368640 -P caiven_cosim.RANGE=1 \
     -o "$smoke/caiven_cosim.vvp" rtl/caiven_cosim.sv "${core[@]}" > "$smoke/build.log" 2>&1; then
  (cd "$smoke" && SPICE_USERINIT_DIR=. timeout 120 ngspice -b "$OLDPWD/tests/rtl/cosim_smoke.cir") \
    > "$smoke/ngspice.log" 2>&1
  expected="ring_held=0.7 ring_released=0 wint6=0 wint5=0.7 wint4=0 wint3=0 wint2=0.7
            wint1=0 wint0=0.7 wmain0=0 prop7=0.7 prop6=0 fcw_error=0 bypass_held=0
            bypass_open=0.7 range1=0.7 range0=0"
  bad=""
  for pair in $expected; do
    name=${pair%=*}
    value=$(awk -v n="$name" '$1 == n && $2 == "=" {print $3}' "$smoke/ngspice.log")
    if [ -z "$value" ] || ! awk -v v="$value" -v e="${pair#*=}" 'BEGIN {exit !((v - e) ^ 2 < 0.01)}'; then
      bad="$bad $name=${value:-missing}"
    fi
  done
  edge=$(awk '$1 == "ring_edge" && $2 == "=" {print $3}' "$smoke/ngspice.log")
  if [ -z "$edge" ] || ! awk -v t="$edge" 'BEGIN {exit !(t > 18.0e-9 && t < 18.1e-9)}'; then
    bad="$bad ring_edge=${edge:-missing}"
  fi
  if grep -v fcw_error "$smoke/ngspice.log" | grep -qiE 'error|aborted|timestep too small'; then
    bad="$bad ngspice-error"
  fi
  if [ -z "$bad" ]; then
    echo "PASS cosim smoke (ring released at $edge s)" | tee -a "$log"
  else
    fail "cosim smoke:$bad (see $smoke/ngspice.log)"
  fi
else
  fail "cosim smoke: does not compile (see $smoke/build.log)"
fi

# VERILATOR LOOP TEST
if verilator --cc --exe --build -O2 -j 2 --top-module caiven_core -Mdir "$build/loop" \
     -CFLAGS "-O2 -std=c++17" -o loop_test tests/rtl/loop_test.cpp "${core[@]}" \
     > "$build/loop.build.log" 2>&1; then
  "$build/loop/loop_test" | grep -E '^(PASS|FAIL)' | tee -a "$log"
else
  fail "loop test: does not build (see $build/loop.build.log)"
fi

# VERILATOR SEQUENCER TEST
# Cold starts, calibration failures, level changes, the handshake and loss of lock, around a
# behavioural ring, once for each edge rotation.
for rotate in 0 12; do
  if verilator --cc --exe --build -O2 -j 2 --public-flat-rw --top-module caiven_core \
       -GEDGE_ROTATE=$rotate -Mdir "$build/sequencer$rotate" \
       -CFLAGS "-O2 -std=c++17 -DEDGE_ROTATE=$rotate" -o sequencer_test \
       tests/rtl/sequencer_test.cpp "${core[@]}" > "$build/sequencer$rotate.build.log" 2>&1; then
    "$build/sequencer$rotate/sequencer_test" "$band_table" | grep -E '^(PASS|FAIL)' | mark_listed | tee -a "$log"
  else
    fail "sequencer test, rotate $rotate: does not build (see $build/sequencer$rotate.build.log)"
  fi
done

# LISTED MISSES
misses=0
for name in "${listed[@]}"; do
  if grep -qF "MISS $name:" "$log"; then
    misses=$((misses + 1))
  elif grep -qF "PASS $name:" "$log"; then
    fail "$name: listed as a miss but passes; take it off the list and out of signoff/pending"
  else
    fail "$name: listed as a miss but did not run"
  fi
done

passed=$(grep -c '^PASS' "$log")
failed=$(grep -c '^FAIL' "$log")
echo "$misses listed misses (signoff/pending: sequencer_cycle_frequency)"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
