set -eu

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "cfg_tb: $tool is not on PATH" >&2
    exit 1
  fi
done

root=$(pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  mkdir -p build
  work=$(mktemp -d "$root/build/cfg_tb.XXXXXX")
  # kept when a bench fails, for its logs
  trap 'status=$?; if [ "$status" -eq 0 ]; then rm -rf "$work"; else echo "cfg_tb: logs kept in $work" >&2; fi' EXIT
fi

# bench name, source, the one figure it prints
run() {
  if ! iverilog -g2012 -Wall -o "$work/$1.vvp" "$root/$2" "$root/rtl/incus_cfg.sv" \
      >"$work/$1.compile.log" 2>&1; then
    cat "$work/$1.compile.log" >&2
    echo "cfg_tb: $2 does not compile" >&2
    exit 1
  fi
  if ! vvp -n "$work/$1.vvp" >"$work/$1.log" 2>&1; then
    cat "$work/$1.log" >&2
    echo "cfg_tb: $2 failed in vvp" >&2
    exit 1
  fi
  # the figure, once, as an integer, and no other line of that form
  figures=$(grep -c -E '^[A-Za-z_][A-Za-z0-9_.]* = ' "$work/$1.log" || true)
  found=$(grep -c -E "^$3 = [0-9]+\$" "$work/$1.log" || true)
  if [ "$found" -ne 1 ] || [ "$figures" -ne 1 ]; then
    cat "$work/$1.log" >&2
    echo "cfg_tb: $2 printed '$3 = N' $found times and $figures such lines in all, not one" >&2
    exit 1
  fi
  grep -v -E '\$finish called' "$work/$1.log"
}

run cfg_tb tb/incus_cfg_tb.sv failures
run cfg_reset_tb tb/incus_cfg_reset_tb.sv unknown_after_reset
