# Legar: size, draw and sign off ambient_tia

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
DESIGN := designs/ambient_tia.toml
CONFIG := signoff/ambient_tia.toml
LEGAR := target/release/legar

.PHONY: all build views signoff test clean

all: build signoff

$(LEGAR): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	cargo build --release --locked -q

build: $(LEGAR)
	$(LEGAR) build $(DESIGN) build

# committed copies of the generated netlists, held equal by the rebuilt check
views: build
	mkdir -p views
	cp build/spice/tia_amp.spice views/

signoff: build
	signoff run $(CONFIG)

# Each step prints its time, and the pending list is printed whatever signoff says.
test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory build; \
	now=$$(date +%s); echo "time: build $$((now - start)) s"; start=$$now; \
	cargo test --release --locked -q; \
	now=$$(date +%s); echo "time: cargo test $$((now - start)) s"; start=$$now; \
	status=0; signoff run $(CONFIG) || status=$$?; \
	now=$$(date +%s); echo "time: signoff run $$((now - start)) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
