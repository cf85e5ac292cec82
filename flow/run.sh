#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  March C- engine through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 RUN_DIR [make arguments]" >&2
  exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$1
shift

for variable in FLOW_HOME PDK_ROOT; do
  if [ -z "${!variable:-}" ]; then
    echo "run.sh: $variable is not set" >&2
    exit 1
  fi
done

# Yosys's abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp

# The flow writes some files into its working folder, so it runs inside the
# run folder and leaves the repository's tree alone.
mkdir -p "$run_dir"
cd "$run_dir"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$PWD" \
  "$@"
