# 12-bit pipeline model: long records of the (1+1) stage and of the same stage with
# its outer comparators out, under the same dither and noise seeds (make -j2 pipeline)

# PARAMS is a corner's parameter file from a model run (the model bench leaves
# params.txt in its run folder). The plain test file only stands in when none is given.
PARAMS ?=
PIPELINE_PARAMS := $(if $(PARAMS),$(PARAMS),tests/cases/model/plain.params)
PIPELINE_NOTE := $(if $(PARAMS),parameters from $(PARAMS),PARAMS not given: the plain test file tests/cases/model/plain.params stands in for a corner's parameters)
PIPELINE_DNL_SAMPLES ?= 262144
PIPELINE_SINE_SAMPLES ?= 65536
PIPELINE_SEED ?= 1
PIPELINE_PLOTS ?= doc

.PHONY: pipeline pipeline-megra pipeline-outer-off pipeline-plots

pipeline: pipeline-megra pipeline-outer-off
	@echo "$(PIPELINE_NOTE)"
	@echo "(1+1) stage:"; grep -E '^(pipeline_|cpu_s)' build/pipeline/megra/figures.txt
	@echo "outer comparators out (1.5-bit):"; grep -E '^(pipeline_|cpu_s)' build/pipeline/outer_off/figures.txt

# one variant, its figures kept only when the run completes
pipeline-megra pipeline-outer-off: pipeline-%:
	@echo "$(PIPELINE_NOTE)"
	@mkdir -p build/pipeline/$(subst -,_,$*) && rm -f build/pipeline/$(subst -,_,$*)/figures.txt
	python3 benches/model/pipeline.py $(PIPELINE_PARAMS) build/pipeline/$(subst -,_,$*) \
	  --dnl-samples $(PIPELINE_DNL_SAMPLES) --sine-samples $(PIPELINE_SINE_SAMPLES) --seed $(PIPELINE_SEED) \
	  $(if $(filter outer-off,$*),--outer-off) > build/pipeline/$(subst -,_,$*)/figures.part \
	  || { cat build/pipeline/$(subst -,_,$*)/figures.part; exit 1; }
	mv build/pipeline/$(subst -,_,$*)/figures.part build/pipeline/$(subst -,_,$*)/figures.txt

# datasheet plots of the (1+1) run
pipeline-plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	@mkdir -p $(PIPELINE_PLOTS)
	python3 tools/plot_pipeline.py build/pipeline/megra $(PIPELINE_PLOTS)/pipeline_dnl.png $(PIPELINE_PLOTS)/pipeline_spectrum.png
