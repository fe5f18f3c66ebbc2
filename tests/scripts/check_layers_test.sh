#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_layers_test.sh  layer check on planted source trees
# ----------------------------------------------------------------------------
set -u
cases=tests/cases/layers
source tests/scripts/expect.sh

empty=$(mktemp -d)
trap 'rm -rf "$empty"' EXIT

expect 0 tests/scripts/check_layers.sh "$cases/clean"
expect 1 tests/scripts/check_layers.sh "$cases/upward"
expect 1 tests/scripts/check_layers.sh "$cases/sideways"
expect 1 tests/scripts/check_layers.sh "$cases/siblings"
expect 1 tests/scripts/check_layers.sh "$cases/bare"
expect 1 tests/scripts/check_layers.sh "$cases/unknown_include"
expect 2 tests/scripts/check_layers.sh "$cases/unknown_folder"
expect 2 tests/scripts/check_layers.sh "$cases/no_such_tree"
expect 2 tests/scripts/check_layers.sh "$empty"
expect 2 tests/scripts/check_layers.sh
expect 0 tests/scripts/check_layers.sh src

[ "$failures" = 0 ] && echo "check_layers: every case as expected"
exit "$failures"
