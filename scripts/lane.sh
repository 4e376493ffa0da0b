#!/usr/bin/env bash
# Lane at the typical corner
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/lane}

# Check the tools
for tool in ngspice iverilog verilator magic netgen signoff cmake; do
  command -v "$tool" >/dev/null || { echo "lane: $tool is missing; install it before you run the lane"; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "lane: the sky130A kit is missing under PDK_ROOT"; exit 1; }

# Install gnuplot for the eye plot
if ! command -v gnuplot >/dev/null; then
  if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    echo "lane: installing gnuplot"
    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null \
      || { echo "lane: gnuplot could not be installed"; exit 1; }
  else
    echo "lane: gnuplot is missing; install Debian's package gnuplot-nox"
    exit 1
  fi
fi

# Run the bench, following the lane program's own log
echo "lane: signoff sim of bench lane at tt, logs in $out (about 15 minutes)"
mkdir -p "$(dirname "$out")"
signoff sim -j 1 --out "$out" signoff/ribtx4.toml lane --corner tt > "$out.log" 2>&1 &
signoff_pid=$!
tail -n +1 -F --pid="$signoff_pid" "$out/spec/lane/tt/command.log" 2>/dev/null
wait "$signoff_pid"
status=$?

# Rows are judged by make check; here only a run that printed no figure fails
eye="$out/spec/lane/tt/eye.dat"
if [ ! -s "$eye" ]; then
  echo "lane: the bench stopped without its eye (signoff exit $status); see $out.log"
  exit 1
fi
echo "lane: figures of this run (rows are judged by make check)"
cat "$out/spec/table.md" 2>/dev/null || cat "$out.log"
# Write the plot beside the run, so that the committed plots stay those of the CI run
plot="$out/eye_tt.png"
gnuplot -e "data='$eye'; out='$plot'; label='Far-end eye at tt, extracted output stage, bench lane (make lane)'" doc/plots/eye.gp
echo "lane: eye plot written to $plot"
