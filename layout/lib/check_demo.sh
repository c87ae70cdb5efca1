#!/bin/sh
# Demo cell sign-off
set -e

checks=${1:-drc,lvs,pex}
scratch=${2:-/tmp/layout_demo}
here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

# Draw the demo cells into the scratch project
mkdir -p "$scratch/build/layout" "$scratch/layout/lib" "$scratch/signoff"
for cell in demo_mirror demo_parts; do
    echo "drawing $cell"
    klayout -zz -r "$here/$cell.py" -rd gds="$scratch/build/layout/$cell.gds"
    cp "$here/$cell.spice" "$scratch/layout/lib/"
done

# Write the scratch configuration
cat > "$scratch/signoff/demo.toml" <<'EOF'
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = -40
res = "bcs"
cap = "bcs"

[[cell]]
name = "demo_mirror"
layout = "build/layout/demo_mirror.gds"
schematic = "layout/lib/demo_mirror.spice"
ports = "in out vdd vss"

[[cell]]
name = "demo_parts"
layout = "build/layout/demo_parts.gds"
schematic = "layout/lib/demo_parts.spice"
ports = "g d p m top bot vss"
EOF

# Run the checks from the scratch root, where the configuration's paths start
echo "running signoff --only $checks in $scratch"
cd "$scratch"
signoff run signoff/demo.toml --only "$checks" -v
