#!/bin/sh
# Block decks at signoff's corner and seed, the model's parameters from them, then the model
set -eu
exec python3 -m kouvel.model_bench
