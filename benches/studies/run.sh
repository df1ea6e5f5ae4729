#!/bin/sh
set -eu

if [ ! -f "${1:-}" ]; then
  echo "run.sh: no deck ${1:-}" >&2
  exit 2
fi
deck=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
shift
name=$(basename "$deck" .sp)
for setting in "$@"; do
  name="${name}_${setting#*=}"
done
folder=/tmp/studies/$name
mkdir -p "$folder"

# KIT SETUP
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
echo "set num_threads=1" >> "$folder/.spiceinit"

# PLACEHOLDERS
script="s|@MODELS@|$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models|g"
for setting in "$@"; do
  key=$(echo "${setting%%=*}" | tr 'a-z' 'A-Z')
  script="$script;s|@$key@|${setting#*=}|g"
done
sed "$script" "$deck" > "$folder/deck.sp"
if grep -q '@[A-Z]*@' "$folder/deck.sp"; then
  echo "run.sh: unset placeholder in $folder/deck.sp" >&2
  exit 1
fi

# RUN
cd "$folder"
date -u '+run %Y-%m-%d %H:%M:%S UTC' > run.log
status=0
ngspice -b deck.sp >> run.log 2>&1 || status=$?
cat run.log
if [ "$status" -ne 0 ]; then
  echo "run.sh: ngspice exited with $status in $folder" >&2
fi
exit "$status"
