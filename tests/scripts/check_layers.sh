#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_layers.sh  no source folder includes from a layer above
# ----------------------------------------------------------------------------
# check_layers.sh SRC: every quoted include of SRC/FOLDER/* must name its own
# folder or one of a lower layer. Exit 1 on an upward or sideways include,
# 2 when the tree cannot be judged.
set -u
root=${1:-}
if [ -z "$root" ] || [ ! -d "$root" ]; then
  echo "check_layers: no source folder '$root'" >&2
  exit 2
fi

# layers, lowest first
declare -A layer=([rc]=0 [spice]=0 [liberty]=0 [reduce]=1 [characterise]=2 [nets]=3 [sta]=3 [watch]=4 [app]=5)

status=0
files=0
while IFS= read -r -d '' file; do
  files=$((files + 1))
  relative=${file#"$root"/}
  folder=${relative%%/*}
  if [ "$folder" = "$relative" ] || [ -z "${layer[$folder]+set}" ]; then
    echo "check_layers: $relative lies in no known layer" >&2
    status=2
    continue
  fi
  number=0
  while IFS= read -r line; do
    number=$((number + 1))
    [[ $line =~ ^[[:space:]]*#[[:space:]]*include[[:space:]]*\"([^\"]*)\" ]] || continue
    header=${BASH_REMATCH[1]}
    used=${header%%/*}
    if [ "$used" = "$header" ]; then
      echo "$relative:$number: include \"$header\" names no folder"
      [ "$status" = 0 ] && status=1
    elif [ -z "${layer[$used]+set}" ]; then
      echo "$relative:$number: include \"$header\" names no known layer"
      [ "$status" = 0 ] && status=1
    elif [ "$used" != "$folder" ] && [ "${layer[$used]}" -ge "${layer[$folder]}" ]; then
      echo "$relative:$number: $folder (layer ${layer[$folder]}) includes $header (layer ${layer[$used]})"
      [ "$status" = 0 ] && status=1
    fi
  done < "$file"
done < <(find "$root" -type f \( -name '*.h' -o -name '*.cpp' \) -print0 | sort -z)

if [ "$files" = 0 ]; then
  echo "check_layers: no source file under $root" >&2
  exit 2
fi
[ "$status" = 0 ] && echo "check_layers: $files files of $root include only their own or lower layers"
exit "$status"
