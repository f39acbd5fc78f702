#!/usr/bin/env bash
# Run one ngspice deck outside signoff: see tools/run_deck.py.
exec python3 "$(dirname "$0")/run_deck.py" "$@"
