#!/usr/bin/env bash
# Tool check for the benches

status=0
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "error: PDK_ROOT must name the folder that holds sky130A (now '${PDK_ROOT:-unset}')"
  status=1
fi
for tool in ngspice xschem magic signoff python3; do
  if ! command -v "$tool" >/dev/null; then
    echo "error: $tool is not on PATH, and chaband's benches and layout need it"
    status=1
  fi
done
exit $status
