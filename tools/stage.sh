#!/bin/bash
# ============================================================================
# stage.sh: runs one build stage and prints its time
# ============================================================================
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage ${name}: $(( $(date +%s) - start )) s (exit ${status})"
exit ${status}
