#!/usr/bin/env bash
# Unit tests of the control logic: the Icarus benches in this folder (each prints PASS/FAIL lines;
# ring_model.sv is the behavioural ring that the sequence benches close their loops around),
# Verilator's lint at the default DCO split and both neighbours, and Yosys (read_slang, synth).
# Prints "N passed, N failed" and exits non-zero on any failure. A bench that does not compile,
# crashes, or does not print its summary counts as a failure. Run from anywhere.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d /tmp/ridpll_rtl_tests.XXXXXX)
trap 'rm -rf "$work"' EXIT
files=$(sed -e '/^[[:space:]]*$/d' -e "s#^+incdir+#-I#" -e "s#^\([^-]\)#$root/\1#" -e "s#^-I#-I$root/#" "$root/rtl/files.f")
pass=0
fail=0

# Icarus benches
for tb in tb_integ_sdm tb_lockdet tb_top tb_fcount tb_watchdog tb_regs tb_pump_trim tb_sequence tb_control; do
  if iverilog -g2012 -s "$tb" -o "$work/$tb.vvp" $files "$root/tests/rtl/ring_model.sv" "$root/tests/rtl/$tb.sv" \
       >"$work/$tb.comp" 2>&1 \
     && vvp -n "$work/$tb.vvp" >"$work/$tb.log" 2>&1 \
     && grep -q ': [0-9]* passed, [0-9]* failed$' "$work/$tb.log"; then
    grep -E '^(PASS|FAIL) ' "$work/$tb.log" | sed "s/^/$tb: /"
    p=$(grep -c '^PASS ' "$work/$tb.log")
    f=$(grep -c '^FAIL ' "$work/$tb.log")
    pass=$((pass + p)); fail=$((fail + f))
  else
    echo "FAIL $tb: did not compile or run to its end"
    cat "$work/$tb.comp" "$work/$tb.log" 2>/dev/null | tail -20
    fail=$((fail + 1))
  fi
done

# Verilator lint, -Wall, at the IP's split (rtl/ridpll_pkg.sv) and at M = 4 / F1 = 127 and M = 6 / F1 = 31
for g in "" "-GM=4 -GF1=127" "-GM=6 -GF1=31"; do
  if verilator --lint-only -Wall --top-module ridpll_ctrl $g $files >"$work/lint.log" 2>&1 \
     && ! grep -q '%Warning' "$work/lint.log"; then
    echo "PASS lint: verilator -Wall ${g:-default split} clean"; pass=$((pass + 1))
  else
    echo "FAIL lint: verilator -Wall ${g:-default split}"; grep -E '%(Warning|Error)' "$work/lint.log" | head; fail=$((fail + 1))
  fi
done

# Yosys: read_slang and generic synthesis, no warning. ABC's scorr step notes on every design that the
# netlist handed to it is combinational (the flops stay in Yosys); that note alone is not counted.
if (cd "$root" && yosys -p "read_slang -f rtl/files.f; synth -top ridpll_ctrl") >"$work/yosys.log" 2>&1 \
   && ! grep -i 'warning:' "$work/yosys.log" | grep -qv '^ABC: Warning: The network is combinational'; then
  echo "PASS synth: yosys read_slang, synth -top ridpll_ctrl, no warning"; pass=$((pass + 1))
else
  echo "FAIL synth: yosys"; grep -iE 'warning|error' "$work/yosys.log" | head; fail=$((fail + 1))
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
