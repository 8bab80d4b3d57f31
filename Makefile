# levsize build and test

SHELL := bash
.SHELLFLAGS := -euo pipefail -c

LEVSIZE := target/release/levsize
BUILD := build/fd
SPEC := specs/fd.toml

.PHONY: all setup levsize size views test unit signoff clean

all: views

setup:
	@bash scripts/setup

levsize: setup
	@start=$$(date +%s); cargo build --release --locked; echo "== levsize build took $$(( $$(date +%s) - $$start )) s"

size: levsize
	@start=$$(date +%s); $(LEVSIZE) size fd --spec $(SPEC) --corners all -o $(BUILD); echo "== size took $$(( $$(date +%s) - $$start )) s"

views: size
	@start=$$(date +%s); $(LEVSIZE) emit spice $(BUILD); $(LEVSIZE) emit gds $(BUILD); $(LEVSIZE) emit lef $(BUILD); echo "== emit spice, gds and lef took $$(( $$(date +%s) - $$start )) s"

unit: levsize
	@start=$$(date +%s); cargo test --release --locked; echo "== cargo test took $$(( $$(date +%s) - $$start )) s"

signoff: views
	@start=$$(date +%s); status=0; signoff run signoff/fd.toml || status=$$?; \
	echo "== signoff run took $$(( $$(date +%s) - $$start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf build target
