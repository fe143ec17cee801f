# tarpon-gm
SIGNOFF ?= signoff
CONFIG := signoff/tarpon.toml
TYPICAL_BENCHES := conv twotone power noise loop biasloop startup dciip3 lnmode

.PHONY: sim test unit signoff crossings clean

# whole circuit at the typical corner, one bench after another, then the table
sim:
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# what CI runs
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
