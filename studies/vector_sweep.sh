#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

vectors=("$@")
if [ ${#vectors[@]} -eq 0 ]; then
	mapfile -t vectors < <(python3 -c '
for msb in range(1, 7):
    for atten in range(1, 5):
        for lsb in range(1, 6):
            print(":".join(str(2 ** i) for i in range(msb - 1, -1, -1)) + f"/{atten}/"
                  + ":".join(str(2 ** i) for i in range(lsb - 1, -1, -1)))')
fi

for vector in "${vectors[@]}"; do
	tag=v_$(echo "$vector" | tr ':/' '-_')
	out=build/vectors/$tag
	rm -rf "$out"
	mkdir -p "$out"
	if ! error=$(PYTHONPATH=. .venv/bin/python -m culvert_grid --kit sky130 --block cdac8_array --vector "$vector" \
		--out "$out" 2>&1 >/dev/null); then
		echo "$vector: stops: ${error#culvert_grid: }"
		continue
	fi
	cat > "build/vectors/$tag.toml" <<EOT
include = "signoff/cdac8_sky130.limits.toml"
[library]
cells = ["cdac8_array"]
layout = "$out/gds/{cell}.gds"
schematic = "$out/views/{cell}.spice"
EOT
	result=$(signoff run "build/vectors/$tag.toml" --only drc,lvs 2>&1 | grep -E "^(PASS|FAIL) +(drc|lvs)" | awk '{print $2, $1}' | sort | tr '\n' ' ')
	echo "$vector: $result"
done
