#!/usr/bin/env bash
# spiceinit.sh DIR: the .spiceinit that a run folder outside signoff needs (one thread, the kit's OSDI models)
set -euo pipefail
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
[ -d "${1:?usage: spiceinit.sh DIR}" ] || { echo "spiceinit.sh: no folder $1" >&2; exit 1; }
cat > "$1/.spiceinit" <<EOT
set num_threads=1
osdi '$pdk/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$pdk/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$pdk/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$pdk/libs.tech/ngspice/osdi/mosvar.osdi'
EOT
