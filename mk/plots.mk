# datasheet plots, each page naming its run folder and the view of each cell

# the folder that `signoff run signoff/megra.toml` leaves, or one of `signoff sim --out`
RUN ?= build/signoff/megra
PLOT_DIR ?= doc
DATASHEET_PLOTS := residue_error loop_gain noise_budget common_mode supply_tone
DATASHEET_PAGES := $(patsubst %,$(PLOT_DIR)/%.png,$(DATASHEET_PLOTS))

.PHONY: datasheet-plots plot-matplotlib

datasheet-plots: $(DATASHEET_PAGES)

plot-matplotlib:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib

# A new run redraws the pages of its records. Where RUN holds no run, its missing
# values.csv stops the build.
$(PLOT_DIR)/residue_error.png: $(wildcard $(RUN)/spec/residue/*/conversions.txt)
$(PLOT_DIR)/loop_gain.png: $(wildcard $(RUN)/spec/ota_ac/*/loop_gain.txt)
$(PLOT_DIR)/noise_budget.png: $(wildcard $(RUN)/spec/noise/*/post.log)
$(PLOT_DIR)/common_mode.png: $(wildcard $(RUN)/spec/cm_settle/*/common_mode.txt)
$(PLOT_DIR)/supply_tone.png: $(wildcard $(RUN)/spec/supply_tone/*/conversions.txt)

$(DATASHEET_PAGES): $(PLOT_DIR)/%.png: tools/plot_%.py tools/plot_common.py $(RUN)/spec/values.csv | plot-matplotlib
	@mkdir -p $(@D)
	python3 tools/plot_$*.py $(RUN) $@
