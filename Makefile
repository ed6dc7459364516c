BUILD ?= build
JOBS ?= $(shell nproc)
CI_PADS = sg13g2_IOPadOut4mA sg13g2_IOPadInOut30mA

.PHONY: all build netlists run test signoff-all

all: build

build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD) -j $(JOBS)

netlists: build
	$(BUILD)/delaydroop --build $(BUILD) netlist

run: netlists
	$(BUILD)/delaydroop --build $(BUILD) run -j $(JOBS)

# ctest, the pending list, then signoff, whose last line is the verdict
test: netlists
	ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)
	python3 signoff/make_pad_rows.py --check
	$(BUILD)/delaydroop pending signoff/pending
	signoff run signoff/psij.toml

signoff-all: netlists
	signoff run signoff/psij_all.toml
