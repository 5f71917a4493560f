# Stand-in stages for the tests of make ci's ending

.PHONY: pass-stage fail-stage open-signoff fail-signoff error-signoff crashed-signoff partial-signoff

pass-stage:
	@echo "a stage that passes"

fail-stage:
	@echo "a stage that fails"; exit 1

open-signoff:
	@mkdir -p $(dir $(VERDICT)) && printf 'knit_slice: drc ok\nSIGNOFF OPEN 3 open items\n' > $(VERDICT)

fail-signoff:
	@mkdir -p $(dir $(VERDICT)) && printf 'knit_slice: lvs failed\nSIGNOFF FAIL 1 check failed\n' > $(VERDICT); exit 1

error-signoff:
	@mkdir -p $(dir $(VERDICT)) && printf 'SIGNOFF ERROR the configuration cannot be read\n' > $(VERDICT); exit 2

crashed-signoff:
	@mkdir -p $(dir $(VERDICT)) && printf 'SIGNOFF OPEN 3 open items\nTraceback (most recent call last):\n' > $(VERDICT)

partial-signoff:
	@mkdir -p $(dir $(VERDICT)) && printf 'SIGNOFF PARTIAL drc only\n' > $(VERDICT)
