# ============================================================================
# model.mk    Model figures for the datasheet
# ============================================================================

MODEL_FIGURES := build/model/figures
MODEL_RUN     := $(MODEL_FIGURES)/spec/model/ss_100C_1v71_sample_1

.PHONY: figures

# Model runs of the first two mismatch samples at the slow corner: bathtub and
# the drift run's codes of the first. signoff sim exits non-zero when a
# binding row is missed, and the figures are wanted then too, so its status
# is ignored. The folder is emptied first, so a run that failed leaves no
# figure to copy. The closed-loop testbench is built first, because both
# runs would otherwise rebuild it in the same folder at once.
figures: netlist layout logic
	@mkdir -p $(MODEL_FIGURES)
	-signoff sim -j 2 --samples 2 signoff/godar.toml model --corner ss_100C_1v71 --out $(MODEL_FIGURES)
	cp $(MODEL_RUN)/bathtub.png doc/bathtub_ss.png
	cp $(MODEL_RUN)/training_trace.png doc/training_trace.png
