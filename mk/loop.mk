.PHONY: loop-step1
TEST_TARGETS += loop-step1

loop-step1: build/cosim/ronspire_cosim.so
	python3 benches/settle.py --case tests/cases/loop_step1_behavioural.toml
