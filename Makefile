CELLS   := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4
CORNERS := tt_025C_1v80 ss_n40C_1v28
SIGNED  := tt_025C_1v80 ss_n40C_1v28
JOBS    ?= $(shell nproc)
BUILD   := build
TCLSH   := tclsh

PLAIN_SAMPLE_CELLS   := sky130_fd_sc_hd__dfxtp_1
PLAIN_SAMPLE_CORNERS := tt_025C_1v80

STA         := sta -no_init -no_splash -exit
DCALC_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_2
# The extracted libraries must exist, the plain study ones are taken where present.
DCALC_LIBS   = $(CORNERS:%=$(BUILD)/lib/twindle__%.lib) $(wildcard $(CORNERS:%=$(BUILD)/lib/plain/twindle_plain__%.lib))

.PHONY: all extract bench liberty check signoff accuracy study-plain study-plain-sample study-reference study-reference-full \
	dcalc-check library-in-use calculator-benchmark clean

all: liberty

# NETLISTS
extract: $(CELLS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: | signoff/twindle.toml
	signoff extract signoff/twindle.toml $*

# SIMULATION
# The bench keeps finished chunks, so a second run only simulates what changed.
bench: extract
	$(TCLSH) char/run.tcl -view extracted -corners "$(CORNERS)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)

liberty: bench
	$(TCLSH) char/write.tcl -view extracted -corners "$(CORNERS)" -cells "$(CELLS)" -build $(BUILD)

# PLAIN STUDY
study-plain:
	$(TCLSH) char/run.tcl -view plain -corners "$(CORNERS)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view plain -corners "$(CORNERS)" -cells "$(CELLS)" -build $(BUILD)

study-plain-sample:
	$(TCLSH) char/run.tcl -view plain -corners "$(PLAIN_SAMPLE_CORNERS)" -cells "$(PLAIN_SAMPLE_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view plain -corners "$(PLAIN_SAMPLE_CORNERS)" -cells "$(PLAIN_SAMPLE_CELLS)" -build $(BUILD)

# SIGN-OFF
signoff: liberty
	signoff run signoff/twindle.toml

# ACCURACY GATES
# Run after signoff, whose reference CSV the kit gate reads.
accuracy:
	for corner in $(SIGNED); do \
	  $(TCLSH) char/accuracy.tcl kit -corner $$corner -csv $(BUILD)/signoff/twindle/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/kit.$$corner.txt -gate 1 || exit 1; \
	  $(TCLSH) char/accuracy.tcl unseen -view extracted -corner $$corner -cells "$(CELLS)" \
	    -report $(BUILD)/reports/unseen.$$corner.txt -gate 1 || exit 1; \
	done

# STUDIES
# The plain view is a study, so its verdict gates nothing, but its kit CSV must exist.
study-reference:
	-signoff run signoff/twindle_plain.toml --only reference
	$(TCLSH) char/accuracy.tcl kit -corner tt_025C_1v80 -csv $(BUILD)/signoff/twindle_plain/models/reference.tt_025C_1v80.csv \
	  -report $(BUILD)/reports/kit.plain.tt_025C_1v80.txt

study-reference-full:
	-signoff run signoff/twindle_plain_full.toml --only reference
	for corner in $(CORNERS); do \
	  $(TCLSH) char/accuracy.tcl kit -corner $$corner -csv $(BUILD)/signoff/twindle_plain_full/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/kit.plain.$$corner.txt || exit 1; \
	done

check:
	$(TCLSH) tests/all.tcl

# CALCULATOR IN STA
# Every library is checked before the status is returned, and the corner is the one in the file name.
dcalc-check:
	@status=0; \
	for library in $(DCALC_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  echo "dcalc-check: $$library"; \
	  DCALC_CORNER=$$corner DCALC_LIBRARY=$$library DCALC_BUILD=$(BUILD) $(STA) tests/dcalc/check.tcl || status=1; \
	done; \
	for corner in $(CORNERS); do \
	  echo "dcalc-check: $(DCALC_CELLS) at $$corner"; \
	  DCALC_CORNER=$$corner DCALC_CELLS="$(DCALC_CELLS)" DCALC_BUILD=$(BUILD) $(STA) tests/dcalc/check.tcl || status=1; \
	done; \
	exit $$status

library-in-use:
	@status=0; \
	for library in $(DCALC_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  DCALC_CORNER=$$corner DCALC_LIBRARY=$$library DCALC_BUILD=$(BUILD) $(STA) tests/dcalc/in_use.tcl || status=1; \
	done; \
	exit $$status

calculator-benchmark:
	DCALC_BUILD=$(BUILD) $(STA) tests/dcalc/benchmark.tcl

clean:
	rm -rf $(BUILD)
