#!/bin/sh
# rewrites the raw files from the decks beside them; needs ngspice and, for hbt_hier, the kit
set -e
cd "$(dirname "$0")"
for deck in rc_tran rc_ac quad hbt_hier; do
  ngspice -b "$deck.sp" > /dev/null
done
for deck in multi multi_ascii; do
  ngspice -b -r "$deck.raw" "$deck.sp" > /dev/null
done
