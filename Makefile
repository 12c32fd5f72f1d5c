# icsv library build

CARGO ?= cargo
GENERATOR := target/release/icsv-gen
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views test check clean

all: views

$(GENERATOR): $(SOURCES)
	$(CARGO) build --release --locked

views: $(GENERATOR) template/icsv.toml cells/library.toml
	$(GENERATOR) --out build

test:
	$(CARGO) test --release --locked

# Sign-off prints SIGNOFF PASS, OPEN or FAIL last, and exits non-zero only on FAIL or ERROR
check: test views
	signoff run signoff/icsv.toml
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
