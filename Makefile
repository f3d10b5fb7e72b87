PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert test check signoff crossed clean

all: convert

convert:
	signoff sim signoff/guatap.toml convert --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSED := stage stability fine
crossed:
	signoff sim signoff/guatap.toml $(CROSSED) --samples 0 --corner slow --at temp=85 --out build/crossed/ss_85c
	signoff sim signoff/guatap.toml $(CROSSED) --samples 0 --corner fast --at temp=-40 --out build/crossed/ff_m40c
	signoff sim signoff/guatap.toml $(CROSSED) --samples 0 --corner typical --at vdd=1.08 --at vddd=1.08 --out build/crossed/tt_1v08
	signoff sim signoff/guatap.toml $(CROSSED) --samples 0 --corner typical --at vdd=1.32 --at vddd=1.32 --out build/crossed/tt_1v32

clean:
	rm -rf build
