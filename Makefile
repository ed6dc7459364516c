BUILD ?= build
JOBS ?= $(shell nproc)

.PHONY: all build netlists run test signoff-all release-check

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

# a release needs an empty pending list and SIGNOFF PASS on every pad
release-check: netlists
	$(BUILD)/delaydroop pending --release signoff/pending
	signoff run signoff/psij_all.toml --release | tee $(BUILD)/release-signoff.txt
	tail -n 1 $(BUILD)/release-signoff.txt | grep -q '^SIGNOFF PASS'
