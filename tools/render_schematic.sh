#!/bin/bash
# Generates doc/<cell>_schematic.png from xschem/<cell>.sch (dsm_ota unless a cell is named).
set -euo pipefail
cd "$(dirname "$0")/.."

cell=${1:-dsm_ota}
out=doc/${cell}_schematic.png
raw=$(mktemp --suffix=.png)
trap 'rm -f "$raw"' EXIT

for tool in xvfb-run xschem magick; do
  command -v "$tool" >/dev/null || { echo "render_schematic: $tool not found (xvfb-run is in Debian's xvfb)" >&2; exit 1; }
done
mkdir -p "$HOME/.xschem"

# xschem draws PNG only through an X display, so a virtual one is started
xvfb-run -a -s "-screen 0 1920x1080x24" \
  xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -q \
  --tcl 'set undo_type memory; set dark_colorscheme 0' \
  --command "xschem zoom_full; xschem print png $raw 8000 2500; exit 0" \
  "xschem/$cell.sch"
test -s "$raw"

# a 32-colour palette keeps the file small
magick "$raw" -trim +repage -bordercolor white -border 40 -colors 32 "PNG8:$out"
echo "$out"
