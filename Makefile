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

# each block's shortest bench and the start-up at the crossings of the specification's ranges,
# and the start-up variants at typical, outside CI
CROSSED_CONFIG := crossed/guatap_crossed.toml
CROSSED_BENCHES := stage stability fine startup
CROSSINGS := ss_85c ff_m40c tt_1v08 tt_1v32 tt_rc_wcs tt_rc_bcs
STARTS := startup_pause startup_vbp

# temp=27 replaces the stage row's own -40 and 85 C, so the typical crossings run at 27 C
CROSSING_ss_85c := --corner slow --at temp=85
CROSSING_ff_m40c := --corner fast --at temp=-40
CROSSING_tt_1v08 := --corner typical --at vdd=1.08 --at vddd=1.08 --at temp=27
CROSSING_tt_1v32 := --corner typical --at vdd=1.32 --at vddd=1.32 --at temp=27
CROSSING_tt_rc_wcs := --corner typical_rc_wcs --at temp=27
CROSSING_tt_rc_bcs := --corner typical_rc_bcs --at temp=27

.PHONY: $(CROSSINGS:%=crossed-%) $(STARTS:%=crossed-%)

# each job is one signoff sim on one core, and at most four jobs run at a time. -k lets every
# job finish and still fails the target if any of them failed.
crossed:
	$(MAKE) --no-print-directory -k -j 4 --output-sync=target $(CROSSINGS:%=crossed-%) $(STARTS:%=crossed-%)

$(CROSSINGS:%=crossed-%): crossed-%:
	signoff sim $(CROSSED_CONFIG) $(CROSSED_BENCHES) -j 1 --samples 0 $(CROSSING_$*) --out build/crossed/$*

$(STARTS:%=crossed-%): crossed-%:
	signoff sim $(CROSSED_CONFIG) $* -j 1 --corner typical --out build/crossed/$*

clean:
	rm -rf build
