# ============================================================================
# Makefile.inc  sequencer place and route with sign-off timing
# ============================================================================

.PHONY: flow

flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh
