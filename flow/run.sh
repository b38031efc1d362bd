#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
