# logic bench and reset test, and the OpenROAD flow of the logic, outside signoff
.PHONY: logic flow

logic:
	@mkdir -p build/logic/bench
	python3 benches/logic/run.py build/logic/bench

flow:
	python3 flow/run.py build/flow
