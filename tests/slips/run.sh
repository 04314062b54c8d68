#!/usr/bin/env bash
# Applies each planted slip to a copy of the tree and expects its named test command to fail.
set -u

here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# Copies the tracked files as they stand in the work tree, with the Python packages linked.
copy_tree() {
  local target="$1"
  mkdir -p "$target/build"
  (cd "$root" && git ls-files -z --cached --others --exclude-standard \
    | xargs -0 -I{} cp --parents {} "$target") || return 1
  if [ -d "$root/build/venv" ]; then
    ln -s "$root/build/venv" "$target/build/venv"
  fi
}

header_line() {
  sed -n "s/^# $2: //p" "$1" | head -n 1
}

patches=("$here"/*.patch)
if [ ! -e "${patches[0]}" ]; then
  echo "FAIL: no slips in $here"
  exit 1
fi

failed=0
caught=0
listed=0

# CLEAN TREE
# Every command must pass on the tree as it is, or a failure under a slip means nothing.
declare -A clean_status
copy_tree "$work/clean" || { echo "FAIL: cannot copy the tree"; exit 1; }
for patch in "${patches[@]}"; do
  name="$(basename "$patch" .patch)"
  command="$(header_line "$patch" "Caught by")"
  if [ -z "$(header_line "$patch" "Deliberate test bug")" ] || [ -z "$command" ]; then
    echo "FAIL: $name has no 'Deliberate test bug' or 'Caught by' line"
    failed=$((failed + 1))
    continue
  fi
  [ -n "${clean_status[$command]+set}" ] && continue
  (cd "$work/clean" && bash -c "$command") > "$work/clean.log" 2>&1
  clean_status[$command]=$?
  if [ "${clean_status[$command]}" -ne 0 ]; then
    tail -n 20 "$work/clean.log"
    echo "FAIL: '$command' fails on the clean tree"
    failed=$((failed + 1))
  fi
done

# SLIPS
# One copy a slip, run side by side up to the machine's cores.
run_slip() {
  local name="$1" patch="$2" command="$3"
  copy_tree "$work/$name" || { echo "copy" > "$work/$name.result"; return; }
  if ! (cd "$work/$name" && git apply "$patch") > "$work/$name.apply" 2>&1; then
    echo "apply" > "$work/$name.result"
    return
  fi
  (cd "$work/$name" && bash -c "$command") > "$work/$name.log" 2>&1
  echo "$?" > "$work/$name.result"
  rm -rf "${work:?}/$name"
}

jobs_limit="${SLIP_JOBS:-$(getconf _NPROCESSORS_ONLN)}"
for patch in "${patches[@]}"; do
  name="$(basename "$patch" .patch)"
  command="$(header_line "$patch" "Caught by")"
  [ -z "$command" ] && continue
  while [ "$(jobs -rp | wc -l)" -ge "$jobs_limit" ]; do
    wait -n
  done
  run_slip "$name" "$patch" "$command" &
done
wait

for patch in "${patches[@]}"; do
  name="$(basename "$patch" .patch)"
  command="$(header_line "$patch" "Caught by")"
  [ -z "$command" ] && continue
  result="$(cat "$work/$name.result" 2>/dev/null)"
  reason="$(sed -n "s/^$name  *//p" "$here/misses" 2>/dev/null | head -n 1)"
  case "$result" in
    ""|copy)
      echo "FAIL: $name did not run"
      failed=$((failed + 1)) ;;
    apply)
      cat "$work/$name.apply"
      echo "FAIL: $name does not apply"
      failed=$((failed + 1)) ;;
    0)
      if [ -n "$reason" ]; then
        echo "listed miss: $name ($reason)"
        listed=$((listed + 1))
      else
        echo "FAIL: $name passes '$command'"
        failed=$((failed + 1))
      fi ;;
    *)
      echo "caught: $name ($command)"
      caught=$((caught + 1)) ;;
  esac
done

echo "slips: ${#patches[@]}, caught $caught, listed misses $listed, failed $failed"
[ "$failed" -eq 0 ]
