# tarpon-gm
SIGNOFF ?= signoff
CONFIG := signoff/tarpon.toml
TYPICAL_BENCHES := conv twotone power noise loop biasloop startup dciip3 lnmode

.PHONY: sim test unit signoff crossings clean

# whole circuit at the typical corner with nominal devices, one bench after another;
# the mismatch samples are left to the sign-off run
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# what CI runs
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
