# CHANNEL MODEL
# Records on the real-number model, outside CI; each writes its table and plot under doc/records/.
MODEL_SOURCES := rtl/sequencer.sv model/syltra_model.sv tb/model_pulses.sv tools/model_bench.py tools/model_records.py

.PHONY: model model-linearity model-train

model: rtl layout
	signoff sim signoff/syltra.toml model --corner tt --samples 0

model-linearity: $(MODEL_SOURCES)
	@mkdir -p doc/records build/records
	$(PYTHON) tools/model_records.py linearity doc/records/model_linearity.txt doc/records/model_linearity.png

model-train: $(MODEL_SOURCES)
	@mkdir -p doc/records build/records
	$(PYTHON) tools/model_records.py train doc/records/model_train.txt doc/records/model_train.png
