#!/usr/bin/env bash
# Runs the review decks, one ngspice run and one thread each, in build/review/<deck>/.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk_root=${PDK_ROOT:?PDK_ROOT must name the folder that holds the process kits}

for deck in "$root"/benches/review/*.sp; do
  name=$(basename "$deck" .sp)
  folder="$root/build/review/$name"
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$deck" "$folder/"

  case "$name" in
    *_sg13g2)
      pdk=ihp-sg13g2
      cp "$pdk_root/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
      echo "set num_threads=1" >> "$folder/.spiceinit"
      ;;
    *)
      pdk=sky130A
      {
        echo "set ngbehavior=hsa"
        echo "set ng_nomodcheck"
        echo "set num_threads=1"
        echo "setcs sourcepath = ( \$sourcepath $pdk_root/sky130A/libs.tech/combined )"
      } > "$folder/.spiceinit"
      ;;
  esac

  if ! (cd "$folder" && PDK_ROOT="$pdk_root" PDK="$pdk" ngspice -b "$name.sp" > "$name.log" 2>&1); then
    echo "$name: ngspice failed, see $folder/$name.log"
    exit 1
  fi
  if grep -qiE "^error|failed" "$folder/$name.log"; then
    echo "$name: errors in $folder/$name.log"
    exit 1
  fi
  echo "$name: $folder/$name.log"
done
