#!/usr/bin/env bash
# flow/deck_copy.sh DECK COPY THREADS: the kit's KLayout deck, its rules as they are, in a
# run-time copy on THREADS threads and tiled (its hierarchical mode had not passed one rule of
# the gate layers after 12 minutes here); the copy is replaced only when it differs, so that a
# make rule on it does not run again
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: flow/deck_copy.sh DECK COPY THREADS" >&2; exit 2; }
sed -e "s/^threads([0-9]*)/threads($3)/" -e "s/^deep\r\?$/# deep: tiled/" "$1" > "$2.new"
grep -q "^# deep: tiled" "$2.new"
cmp -s "$2.new" "$2" || mv "$2.new" "$2"
rm -f "$2.new"
