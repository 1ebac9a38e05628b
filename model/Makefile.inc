# ----------------------------------------------------------------------------
# Makefile.inc
# Sweeps of the channel model with fitted parameters
# ----------------------------------------------------------------------------

MODEL_CONFIG := signoff/rssi.toml
SWEEP_DIR    := build/sweeps
SWEEP_RUNS   := $(SWEEP_DIR)/signoff
MODEL_INL    ?= doc/model_inl.png
MODEL_TRAN   ?= doc/model_transfer.png

.PHONY: sweeps

# The model bench fits the parameters at every corner, and the sweeps run the
# model with them: 64 levels and 20 nA to twice full scale on every range.
sweeps: layout
	signoff sim $(MODEL_CONFIG) model -j 2 --out $(SWEEP_RUNS)
	PYTHONPATH=. $(PYTHON) scripts/sweeps.py $(SWEEP_RUNS)/spec/model $(SWEEP_DIR) $(MODEL_INL) $(MODEL_TRAN)
