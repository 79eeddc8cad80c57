#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")"

case "${1:-}" in
    main|test) ;;
    *) echo "usage: $0 main|test" >&2; exit 2 ;;
esac

# SET-UP
if ! command -v make >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq make >/dev/null
fi
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
for tool in ngspice iverilog verilator openroad signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

make "$1"
