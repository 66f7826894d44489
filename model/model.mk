# Alkrest model runs

MODEL_RECORDS ?= build/model
MODEL_RUNS    ?= $(MODEL_RECORDS)/runs
MODEL_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
MODEL_JOBS    ?= 3
MODEL_SEED    ?= 1

.PHONY: model-bench model-offset model-parameters model-codes model-random model-yield model-records

# Model bench at every corner, which writes each corner's parameters
model-bench:
	signoff sim $(SIGNOFF_CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out $(MODEL_RUNS)/bench

# Offset bench's 30 samples at every corner, for the yield
model-offset:
	signoff sim $(SIGNOFF_CONFIG) comparator_offset --corner $(MODEL_CORNERS) --samples 30 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/offset

# Records from those runs
model-parameters:
	$(PYTHON) -m alkrest.model_records parameters --bench $(MODEL_RUNS)/bench --corners $(MODEL_CORNERS) --out $(MODEL_RECORDS)

model-codes:
	$(PYTHON) -m alkrest.model_records codes --bench $(MODEL_RUNS)/bench --corners $(MODEL_CORNERS) --out $(MODEL_RECORDS)

model-random:
	$(PYTHON) -m alkrest.model_records random --bench $(MODEL_RUNS)/bench --corners $(MODEL_CORNERS) --seed $(MODEL_SEED) --out $(MODEL_RECORDS)

model-yield:
	$(PYTHON) -m alkrest.model_records yield --bench $(MODEL_RUNS)/bench --offset $(MODEL_RUNS)/offset --corners $(MODEL_CORNERS) \
		--seed $(MODEL_SEED) --samples 1000 --out $(MODEL_RECORDS)

# Every record, with fresh bench runs
model-records: model-bench model-offset
	$(MAKE) model-parameters model-codes model-random model-yield
