CELLS   := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 \
           sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1
CORNERS := tt_025C_1v80 ss_n40C_1v28
SIGNED  := tt_025C_1v80
STUDY   := ss_n40C_1v28
JOBS    ?= $(shell nproc)
BUILD   := build
TCLSH   := tclsh
# bash for pipefail in the logged flows
SHELL   := bash

# control cells of the corner study, written to a library of their own
COMB_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_2

# fixed samples of the studies that CI runs
STUDY_SAMPLE_CELLS   := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_1
PLAIN_SAMPLE_CELLS   := sky130_fd_sc_hd__dfxtp_1
PLAIN_SAMPLE_CORNERS := tt_025C_1v80
USERS_SAMPLE_CELLS   := sky130_fd_sc_hd__dlclkp_1

STA         := sta -no_init -no_splash -exit
DCALC_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_2
# The signed libraries must exist, the study ones are taken where present.
REGISTER_LIBS = $(SIGNED:%=$(BUILD)/lib/twindle__%.lib) $(wildcard $(STUDY:%=$(BUILD)/lib/twindle__%.lib)) \
                $(wildcard $(CORNERS:%=$(BUILD)/lib/plain/twindle_plain__%.lib))
DCALC_LIBS    = $(REGISTER_LIBS) $(wildcard $(CORNERS:%=$(BUILD)/lib/twindle_comb__%.lib))

.PHONY: all extract bench liberty check signoff accuracy study-ss study-ss-sample study-plain study-plain-sample \
	study-reference study-reference-full study-comb study-comb-reference study-split study-users study-users-sample \
	plots dcalc-check checks-compare library-in-use calculator-benchmark yosys-mapping timed-paths timed-paths-spef spef-cases clean

all: liberty

# NETLISTS
extract: $(CELLS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: | signoff/twindle.toml
	signoff extract signoff/twindle.toml $*

# SIGNED LIBRARY
# The bench keeps finished chunks, so a second run only simulates what changed.
bench: extract
	$(TCLSH) char/run.tcl -view extracted -corners "$(SIGNED)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)

liberty: bench
	$(TCLSH) char/write.tcl -view extracted -corners "$(SIGNED)" -cells "$(CELLS)" -build $(BUILD) \
	  -require-constraints "$(SIGNED)"

signoff: liberty
	signoff run signoff/twindle.toml

# CONSTRAINTS
# Setup, hold, recovery and removal of the flip-flops take hours of processor time, so
# the full run is made outside CI and its results are committed under char/results,
# one file a chunk under the stamp of its deck and inputs. make liberty writes them into
# the library and refuses any that is missing or stale. CI checks every stamp, runs the
# committed bracket of every point of one pin of each timing_type again, and reruns one
# chunk of setup whole.
FLOPS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1
CONSTRAINT_STUDY_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4
CONSTRAINT_SAMPLE := sky130_fd_sc_hd__dfxtp_1:D:setup_rising:rise:plain sky130_fd_sc_hd__dfxtp_1:D:setup_rising:fall:plain \
                     sky130_fd_sc_hd__dfxtp_1:D:hold_rising:rise:plain sky130_fd_sc_hd__dfxtp_1:D:hold_rising:fall:plain \
                     sky130_fd_sc_hd__dfrtp_4:RESET_B:recovery_rising:rise:d_high \
                     sky130_fd_sc_hd__dfrtp_4:RESET_B:removal_rising:rise:d_high
CONSTRAINT_RERUN  := *__dfxtp_1.D.setup_rising.rise.plain.r0
CONSTRAINT_FRESH  := $(BUILD)/char/constraint_rerun

.PHONY: constraints constraints-study constraint-check
constraints: extract
	$(TCLSH) char/run.tcl -points constraints -view extracted -corners "$(SIGNED)" -cells "$(FLOPS)" -j $(JOBS) -build $(BUILD)

constraints-study: extract
	$(TCLSH) char/run.tcl -points constraints -view extracted -corners "$(STUDY)" -cells "$(CONSTRAINT_STUDY_CELLS)" \
	  -j $(JOBS) -build $(BUILD)

constraint-check: extract
	$(TCLSH) char/check_constraints.tcl stamps -corners "$(SIGNED)" -cells "$(FLOPS)" -build $(BUILD) \
	  -all-corners "$(SIGNED) $(STUDY)"
	$(TCLSH) char/check_constraints.tcl stamps -corners "$(STUDY)" -cells "$(CONSTRAINT_STUDY_CELLS)" -build $(BUILD) \
	  -all-corners "$(SIGNED) $(STUDY)"
	$(TCLSH) char/check_constraints.tcl confirm -corners "$(SIGNED)" -tables "$(CONSTRAINT_SAMPLE)" -j $(JOBS) -build $(BUILD)
	rm -rf $(CONSTRAINT_FRESH)
	$(TCLSH) char/run.tcl -points constraints -view extracted -corners "$(SIGNED)" -cells "$(FLOPS)" -j $(JOBS) \
	  -build $(BUILD) -results $(CONSTRAINT_FRESH) -match "$(CONSTRAINT_RERUN)"
	$(TCLSH) char/check_constraints.tcl compare -corners "$(SIGNED)" -cells "$(FLOPS)" -fresh $(CONSTRAINT_FRESH) -build $(BUILD)

# ACCURACY GATES
# Run after signoff, whose reference CSV the kit gate reads.
accuracy:
	for corner in $(SIGNED); do \
	  $(TCLSH) char/accuracy.tcl kit -corner $$corner -csv $(BUILD)/signoff/twindle/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/kit.$$corner.txt -gate 1 || exit 1; \
	  $(TCLSH) char/accuracy.tcl unseen -view extracted -corner $$corner -cells "$(CELLS)" \
	    -report $(BUILD)/reports/unseen.$$corner.txt -gate 1 || exit 1; \
	  $(TCLSH) char/accuracy.tcl constraints -corner $$corner -csv $(BUILD)/signoff/twindle/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/constraints.$$corner.txt -data $(BUILD)/reports/constraint_histogram.$$corner.dat || exit 1; \
	done

# STUDIES
# The extracted view at ss_n40C_1v28 misses the kit median and is a study, like the
# plain view. Study verdicts gate nothing, but their kit CSV must exist.
study-ss: extract
	$(TCLSH) char/run.tcl -view extracted -corners "$(STUDY)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view extracted -corners "$(STUDY)" -cells "$(CELLS)" -build $(BUILD)

study-ss-sample: extract
	$(TCLSH) char/run.tcl -view extracted -corners "$(STUDY)" -cells "$(STUDY_SAMPLE_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view extracted -corners "$(STUDY)" -cells "$(STUDY_SAMPLE_CELLS)" -build $(BUILD)

study-plain:
	$(TCLSH) char/run.tcl -view plain -corners "$(CORNERS)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view plain -corners "$(CORNERS)" -cells "$(CELLS)" -build $(BUILD)

study-plain-sample:
	$(TCLSH) char/run.tcl -view plain -corners "$(PLAIN_SAMPLE_CORNERS)" -cells "$(PLAIN_SAMPLE_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view plain -corners "$(PLAIN_SAMPLE_CORNERS)" -cells "$(PLAIN_SAMPLE_CELLS)" -build $(BUILD)

study-reference:
	-signoff run signoff/twindle_study.toml --only reference
	$(TCLSH) char/accuracy.tcl kit -corner $(STUDY) -csv $(BUILD)/signoff/twindle_study/models/reference.$(STUDY).csv \
	  -report $(BUILD)/reports/kit.$(STUDY).txt
	$(TCLSH) char/accuracy.tcl unseen -view extracted -corner $(STUDY) -cells "$(STUDY_SAMPLE_CELLS)" \
	  -report $(BUILD)/reports/unseen.$(STUDY).txt
	-signoff run signoff/twindle_plain.toml --only reference
	$(TCLSH) char/accuracy.tcl kit -corner tt_025C_1v80 -csv $(BUILD)/signoff/twindle_plain/models/reference.tt_025C_1v80.csv \
	  -report $(BUILD)/reports/kit.plain.tt_025C_1v80.txt

study-reference-full: study-ss-reference
	-signoff run signoff/twindle_plain_full.toml --only reference
	for corner in $(CORNERS); do \
	  $(TCLSH) char/accuracy.tcl kit -corner $$corner -csv $(BUILD)/signoff/twindle_plain_full/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/kit.plain.$$corner.txt || exit 1; \
	done

# The control cells at both corners, merged apart from the registers. Their kit
# comparison is a study whose verdicts gate nothing.
study-comb: $(COMB_CELLS:%=$(BUILD)/extracted/%.spice)
	$(TCLSH) char/run.tcl -view extracted -corners "$(CORNERS)" -cells "$(COMB_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view extracted -corners "$(CORNERS)" -cells "$(COMB_CELLS)" -build $(BUILD)

study-comb-reference:
	-signoff run signoff/twindle_comb.toml --only reference
	for corner in $(CORNERS); do \
	  $(TCLSH) char/accuracy.tcl kit -corner $$corner -csv $(BUILD)/signoff/twindle_comb/models/reference.$$corner.csv \
	    -report $(BUILD)/reports/kit.comb.$$corner.txt || exit 1; \
	  $(TCLSH) char/accuracy.tcl unseen -view extracted -corner $$corner -cells "$(COMB_CELLS)" \
	    -report $(BUILD)/reports/unseen.comb.$$corner.txt || exit 1; \
	done

# DRIVE AND PARASITIC SPLIT
# Reads the per-cell libraries of every corner, so the ss ones must be built first.
study-split:
	for corner in $(CORNERS); do \
	  $(TCLSH) char/accuracy.tcl split -view extracted -corner $$corner -cells "$(CELLS)" -build $(BUILD) \
	    -report $(BUILD)/reports/split.$$corner.txt -table $(BUILD)/reports/split.$$corner.tsv || exit 1; \
	done

# every cell at the signed corner and the sampled cells at ss, as CI builds them
study-split-sample:
	$(TCLSH) char/accuracy.tcl split -view extracted -corner $(SIGNED) -cells "$(CELLS)" -build $(BUILD) \
	  -report $(BUILD)/reports/split.$(SIGNED).txt -table $(BUILD)/reports/split.$(SIGNED).tsv
	$(TCLSH) char/accuracy.tcl split -view extracted -corner $(STUDY) -cells "$(STUDY_SAMPLE_CELLS)" -build $(BUILD) \
	  -report $(BUILD)/reports/split.$(STUDY).txt -table $(BUILD)/reports/split.$(STUDY).tsv

# USERS' POINTS
# Direct runs at the users' light and heavy loads, compared with the shipped and the
# written tables of the same corner, so the written libraries are built first. The
# users' run itself writes no library.
REPORTS = $(BUILD)/reports

study-users: liberty study-ss
	$(TCLSH) char/run.tcl -points users -view extracted -corners "$(CORNERS)" -cells "$(CELLS)" -j $(JOBS) -build $(BUILD)
	for corner in $(CORNERS); do \
	  $(TCLSH) char/accuracy.tcl users -view extracted -corner $$corner -cells "$(CELLS)" \
	    -report $(REPORTS)/users.$$corner.txt -table $(REPORTS)/users.$$corner.tsv -build $(BUILD) || exit 1; \
	done

study-users-sample: liberty study-ss-sample
	$(TCLSH) char/run.tcl -points users -view extracted -corners "$(STUDY)" -cells "$(STUDY_SAMPLE_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/run.tcl -points users -view extracted -corners "$(SIGNED)" -cells "$(USERS_SAMPLE_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/accuracy.tcl users -view extracted -corner $(STUDY) -cells "$(STUDY_SAMPLE_CELLS)" \
	  -report $(REPORTS)/users.$(STUDY).txt -table $(REPORTS)/users.$(STUDY).tsv -build $(BUILD)
	$(TCLSH) char/accuracy.tcl users -view extracted -corner $(SIGNED) -cells "$(USERS_SAMPLE_CELLS)" \
	  -report $(REPORTS)/users.$(SIGNED).txt -table $(REPORTS)/users.$(SIGNED).tsv -build $(BUILD)

# the whole ss study alone
study-ss-reference:
	-signoff run signoff/twindle_study_full.toml --only reference
	$(TCLSH) char/accuracy.tcl kit -corner $(STUDY) -csv $(BUILD)/signoff/twindle_study_full/models/reference.$(STUDY).csv \
	  -report $(BUILD)/reports/kit.$(STUDY).txt
	$(TCLSH) char/accuracy.tcl unseen -view extracted -corner $(STUDY) -cells "$(CELLS)" \
	  -report $(BUILD)/reports/unseen.$(STUDY).txt

# TESTS
# The tests read the signed library and the logs of the gated flows. A missed gate fails
# its own target, but under make check it is left to the tests, so that it is counted in
# the last line.
LOGS         = $(BUILD)/logs
GATE_MISSED := exit 1
check: GATE_MISSED := true
check: liberty dcalc-check checks-compare yosys-mapping timed-paths timed-paths-spef spef-opensta spef-compare
	$(TCLSH) tests/all.tcl

# the flows read the library that liberty writes
.NOTPARALLEL: check

# CALCULATOR IN STA
# Every library is checked before the status is returned, and the corner is the one in the file name.
dcalc-check:
	@mkdir -p $(LOGS); set -o pipefail; { \
	runs=0; failed=0; \
	for library in $(DCALC_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  echo "dcalc-check: $$library"; \
	  runs=$$((runs + 1)); \
	  DCALC_CORNER=$$corner DCALC_LIBRARY=$$library DCALC_BUILD=$(BUILD) $(STA) flow/sta/dcalc_check.tcl || failed=$$((failed + 1)); \
	done; \
	for corner in $(CORNERS); do \
	  echo "dcalc-check: $(DCALC_CELLS) at $$corner"; \
	  runs=$$((runs + 1)); \
	  DCALC_CORNER=$$corner DCALC_CELLS="$(DCALC_CELLS)" DCALC_BUILD=$(BUILD) $(STA) flow/sta/dcalc_check.tcl || failed=$$((failed + 1)); \
	done; \
	echo "dcalc-check: $$runs runs, $$failed failed"; \
	[ $$failed -eq 0 ]; } 2>&1 | tee $(LOGS)/dcalc-check.log || $(GATE_MISSED)

# Setup and hold of the timed-path designs against report_checks, with the written
# library read after the shipped one. CHECKS_LIBS= runs the shipped library alone.
CHECKS_LIBS ?= $(SIGNED:%=$(BUILD)/lib/twindle__%.lib)

checks-compare:
	@mkdir -p $(LOGS); set -o pipefail; \
	CHECKS_CORNER=$(SIGNED) CHECKS_LIBRARIES="$(CHECKS_LIBS)" $(STA) flow/sta/checks_compare.tcl \
	  2>&1 | tee $(LOGS)/checks-compare.log || $(GATE_MISSED)

# Registers must be timed with the written tables, and every other cell of the timed
# paths with the shipped ones, read as the path flow reads them.
PATHS_LIBS = $(SIGNED:%=$(BUILD)/lib/twindle__%.lib) $(wildcard $(STUDY:%=$(BUILD)/lib/twindle__%.lib))

library-in-use:
	@status=0; \
	for library in $(REGISTER_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  DCALC_CORNER=$$corner DCALC_LIBRARY=$$library DCALC_BUILD=$(BUILD) $(STA) flow/sta/library_in_use.tcl || status=1; \
	done; \
	for library in $(PATHS_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  IN_USE_CORNER=$$corner IN_USE_LIBRARIES=$$library IN_USE_DESIGNS="$(PATHS_DESIGNS)" $(STA) flow/sta/combinational_in_use.tcl || status=1; \
	done; \
	exit $$status

calculator-benchmark:
	DCALC_BUILD=$(BUILD) $(STA) flow/sta/calculator_benchmark.tcl

# DATASHEET
# Reads the per-cell files that make liberty and make study-ss leave. The study corner
# is added only when all of its cells are there.
DATASHEET_CORNERS = $(strip $(SIGNED) $(if $(filter $(words $(CELLS)),$(words $(wildcard \
                    $(CELLS:%=$(BUILD)/lib/extracted/$(STUDY)/%.lib)))),$(STUDY)))

.PHONY: datasheet
datasheet:
	$(TCLSH) char/datasheet.tcl -corners "$(DATASHEET_CORNERS)" -cells "$(CELLS)" -build $(BUILD) -output doc/datasheet.rst

# MAPPING
# dfflibmap does not recognise sdfxtp_1, so the scan register is expected on dfxtp_1 behind a mux2.
# edfxtp_1 has no reset, so the counter is expected on dfrtp_4 with its enable in logic.
MAPPING_DESIGN := designs/mapping/counter.v
MAPPING_TOP    := counter
MAPPING_CELLS  := sky130_fd_sc_hd__dfrtp_4 4 sky130_fd_sc_hd__dfxtp_1 1 sky130_fd_sc_hd__dlxtp_1 1
MAPPING_LIBS    = $(SIGNED:%=$(BUILD)/lib/twindle__%.lib)

yosys-mapping:
	@mkdir -p $(LOGS); set -o pipefail; { \
	status=0; \
	for library in $(MAPPING_LIBS); do \
	  corner=$$(basename $$library .lib | sed 's/.*__//'); \
	  $(TCLSH) designs/mapping/map.tcl -corner $$corner -design $(MAPPING_DESIGN) -top $(MAPPING_TOP) \
	    -written $$library -netlist $(BUILD)/mapping/$$corner.v -expect "$(MAPPING_CELLS)" || status=1; \
	done; \
	exit $$status; } 2>&1 | tee $(LOGS)/yosys-mapping.log || $(GATE_MISSED)

# TIMED PATHS
# Every cell of a deck is simulated from its extracted netlist, the kit's combinational
# cells included, while the calculator times those with the shipped tables.
PATHS_DESIGNS := reset_launch gated_clock latch_cone
PATHS_CELLS   := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_2

timed-paths: $(CELLS:%=$(BUILD)/extracted/%.spice) $(PATHS_CELLS:%=$(BUILD)/extracted/%.spice)
	@mkdir -p $(LOGS); set -o pipefail; { \
	status=0; \
	for corner in $(SIGNED); do \
	  $(TCLSH) flow/paths/flow.tcl -corner $$corner -designs "$(PATHS_DESIGNS)" -build $(BUILD) -j $(JOBS) || status=1; \
	done; \
	exit $$status; } 2>&1 | tee $(LOGS)/timed-paths.log || $(GATE_MISSED)

# The same paths with a met1 line on every net after the launch register, from the
# SPEF that designs/paths/spef.tcl writes. Two ngspice runs at most.
timed-paths-spef: $(CELLS:%=$(BUILD)/extracted/%.spice) $(PATHS_CELLS:%=$(BUILD)/extracted/%.spice)
	@mkdir -p $(LOGS); set -o pipefail; { \
	status=0; \
	for corner in $(SIGNED); do \
	  $(TCLSH) flow/paths/flow.tcl -corner $$corner -designs "$(PATHS_DESIGNS)" -build $(BUILD) -j 2 -spef 1 \
	    2>&1 | tee $(LOGS)/paths.$$corner.spef.log || status=1; \
	done; \
	exit $$status; } || $(GATE_MISSED)

# SPEF CASES
# The pi, line and tree nets of tests/cases/spef driven by dfxtp_1 and inv_1 in ngspice,
# against the calculator. The written and control-cell libraries must be built first.
# A miss is listed in the report, while a deck that fails or a figure that is not
# measured fails the target.
SPEF_CORNER := tt_025C_1v80

spef-cases: $(BUILD)/extracted/sky130_fd_sc_hd__dfxtp_1.spice $(BUILD)/extracted/sky130_fd_sc_hd__inv_1.spice
	$(TCLSH) char/spef_cases.tcl -corner $(SPEF_CORNER) -j $(JOBS) -build $(BUILD)

clean:
	rm -rf $(BUILD)

# USERS' CORNER STUDY
# Runs outside CI, apart from the fixed samples that .ci/run names. The trend corners
# are the shipped -40 C ss supplies above the users' own, with the three registers
# that set the users' margins.
TREND_SUPPLIES := ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76
TREND_CELLS    := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlclkp_1

.PHONY: study study-ss-reference study-trend study-trend-reference study-paths-ss study-paths-spef-long study-split-sample probe-output-stage

# The whole study, one step after the other. The finished chunks of earlier runs are kept.
study:
	$(MAKE) liberty study-ss study-comb study-trend study-users
	$(MAKE) signoff-reference study-ss-reference study-comb-reference study-trend-reference
	$(MAKE) study-split study-paths-ss study-paths-spef-long probe-output-stage plots

# the signed library's reference CSV, which the tt histogram reads, without the rest of signoff
.PHONY: signoff-reference
signoff-reference: liberty
	signoff run signoff/twindle.toml --only reference

study-trend: extract $(COMB_CELLS:%=$(BUILD)/extracted/%.spice)
	$(TCLSH) char/run.tcl -view extracted -corners "$(TREND_SUPPLIES)" -cells "$(TREND_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view extracted -corners "$(TREND_SUPPLIES)" -cells "$(TREND_CELLS)" -build $(BUILD)
	$(TCLSH) char/run.tcl -view extracted -corners "$(TREND_SUPPLIES)" -cells "$(COMB_CELLS)" -j $(JOBS) -build $(BUILD)
	$(TCLSH) char/write.tcl -view extracted -corners "$(TREND_SUPPLIES)" -cells "$(COMB_CELLS)" -build $(BUILD)

# Needs the tt and ss libraries of make liberty, study-ss and study-comb as well.
study-trend-reference:
	-signoff run signoff/twindle_trend.toml --only reference

# The timed paths at ss, a study whose misses gate nothing: once with the shipped tables
# of the gates between the registers and once with the bench's own. A failed step or an
# unmeasured arrival still fails the target.
STUDY_PATHS_DESIGNS ?= $(PATHS_DESIGNS)

study-paths-ss: $(CELLS:%=$(BUILD)/extracted/%.spice) $(PATHS_CELLS:%=$(BUILD)/extracted/%.spice)
	@mkdir -p $(LOGS); set -o pipefail; \
	$(TCLSH) flow/paths/flow.tcl -corner $(STUDY) -designs "$(STUDY_PATHS_DESIGNS)" -build $(BUILD) -j $(JOBS) -study 1 \
	  2>&1 | tee $(LOGS)/paths.$(STUDY).log
	@set -o pipefail; \
	$(TCLSH) flow/paths/flow.tcl -corner $(STUDY) -designs "$(STUDY_PATHS_DESIGNS)" -build $(BUILD) -j $(JOBS) -study 1 \
	  -combinational $(BUILD)/lib/twindle_comb__$(STUDY).lib 2>&1 | tee $(LOGS)/paths.$(STUDY).combinational.log

# The paths at tt with 100 to 400 um on the nets that the shipped gates drive, timed with
# the shipped and with the bench's own gate tables, as a study of the shipped tables.
study-paths-spef-long: $(CELLS:%=$(BUILD)/extracted/%.spice) $(PATHS_CELLS:%=$(BUILD)/extracted/%.spice)
	@mkdir -p $(LOGS); set -o pipefail; \
	$(TCLSH) flow/paths/flow.tcl -corner $(SIGNED) -designs "$(PATHS_DESIGNS)" -build $(BUILD) -j $(JOBS) -study 1 \
	  -spef long_gate_nets 2>&1 | tee $(LOGS)/paths.$(SIGNED).spef.long_gate_nets.log
	@set -o pipefail; \
	$(TCLSH) flow/paths/flow.tcl -corner $(SIGNED) -designs "$(PATHS_DESIGNS)" -build $(BUILD) -j $(JOBS) -study 1 \
	  -spef long_gate_nets -combinational $(BUILD)/lib/twindle_comb__$(SIGNED).lib \
	  2>&1 | tee $(LOGS)/paths.$(SIGNED).combinational.spef.long_gate_nets.log

# dfxtp_1 with its output stage as extracted and changed (char/probe.tcl names each variant)
probe-output-stage: $(BUILD)/extracted/sky130_fd_sc_hd__dfxtp_1.spice
	$(TCLSH) char/probe.tcl -corners "$(SIGNED) $(STUDY)" -cell sky130_fd_sc_hd__dfxtp_1 \
	  -report $(BUILD)/reports/probe.dfxtp_1.txt -j $(JOBS)

# PLOTS
# Each plot is redrawn from the reference CSVs in build, and its data file and SVG are
# committed in doc/plots. A missing CSV or a missing gnuplot fails the target.
PLOTS         := doc/plots
GNUPLOT       := gnuplot
TREND_CORNERS  = $(CORNERS) $(TREND_SUPPLIES)
TREND_MODELS   = $(BUILD)/signoff/twindle_trend/models
TREND_PAIRS    = $(foreach corner,$(TREND_CORNERS),$(corner)=$(TREND_MODELS)/reference.$(corner).csv)
HISTOGRAMS     = tt_025C_1v80=$(BUILD)/signoff/twindle/models/reference.tt_025C_1v80.csv \
                 ss_n40C_1v28=$(BUILD)/signoff/twindle_study_full/models/reference.ss_n40C_1v28.csv \
                 $(foreach corner,$(CORNERS),comb.$(corner)=$(BUILD)/signoff/twindle_comb/models/reference.$(corner).csv)

plots:
	$(TCLSH) char/accuracy.tcl trend -pairs "$(TREND_PAIRS)" -cells "$(TREND_CELLS) $(COMB_CELLS)" \
	  -report $(BUILD)/reports/trend.txt -table $(BUILD)/reports/trend.tsv -data $(PLOTS)/trend.dat -cell-data $(PLOTS)/trend
	$(GNUPLOT) -e "data='$(PLOTS)/trend.dat'; output='$(PLOTS)/trend.svg'" $(PLOTS)/trend.gp
	for cell in $(TREND_CELLS:sky130_fd_sc_hd__%=%) $(COMB_CELLS:sky130_fd_sc_hd__%=%); do \
	  $(GNUPLOT) -e "data='$(PLOTS)/trend.$$cell.dat'; output='$(PLOTS)/trend.$$cell.svg'; name='$$cell'" \
	    $(PLOTS)/trend.gp || exit 1; \
	done
	$(TCLSH) char/accuracy.tcl constraints -corner $(SIGNED) -csv $(BUILD)/signoff/twindle/models/reference.$(SIGNED).csv \
	  -report $(BUILD)/reports/constraints.$(SIGNED).txt -data $(PLOTS)/constraint_histogram.$(SIGNED).dat
	$(GNUPLOT) -e "data='$(PLOTS)/constraint_histogram.$(SIGNED).dat'; output='$(PLOTS)/constraint_histogram.$(SIGNED).svg'; \
	  width=10; unit='ps'; tics=50; axis='own - kit (ps)'; heading='Constraints, own - kit per timing type and table'" \
	  $(PLOTS)/kit_histogram.gp
	for pair in $(HISTOGRAMS); do \
	  label=$${pair%%=*}; \
	  $(TCLSH) char/accuracy.tcl histogram -corner $${label#comb.} -csv $${pair#*=} \
	    -data $(PLOTS)/kit_histogram.$$label.dat || exit 1; \
	  $(GNUPLOT) -e "data='$(PLOTS)/kit_histogram.$$label.dat'; output='$(PLOTS)/kit_histogram.$$label.svg'" \
	    $(PLOTS)/kit_histogram.gp || exit 1; \
	done

# ROUTED DESIGN
# Runs the OpenROAD flow outside CI and copies its final netlist, SDC and SPEF into
# designs/routed. ROUTED_WORK names the work folder.
.PHONY: routed routed-paths
routed:
	bash designs/routed/run.sh

# The calculator's register paths on the routed design with its SPEF, against sta's own
# arrivals, outside CI.
routed-paths:
	@mkdir -p $(REPORTS); set -o pipefail; \
	$(STA) flow/sta/routed_paths.tcl 2>&1 | tee $(REPORTS)/routed_paths.$(SIGNED).txt

# SPEF CASES
# OpenSTA's figures on the pi, line and tree cases, read with the written and the bench's
# combinational libraries of the signed corner (make liberty and make study-comb). make
# check writes them before the tests, which read the tables. The comparison joins them
# with the ngspice and calculator tables of the same folder and is not run by make check.
SPEF_TABLES = $(BUILD)/spef/$(SIGNED)

.PHONY: spef-opensta spef-compare spef-benchmark

spef-opensta:
	@mkdir -p $(LOGS); set -o pipefail; \
	SPEF_CORNER=$(SIGNED) SPEF_BUILD=$(BUILD) $(STA) flow/sta/spef_cases.tcl 2>&1 | tee $(LOGS)/spef-opensta.log || $(GATE_MISSED)

spef-compare:
	$(TCLSH) flow/sta/spef_compare.tcl -folder $(SPEF_TABLES) -report $(REPORTS)/spef_compare.$(SIGNED).txt

# Wall time of the calculator and of OpenSTA on every net of a design's SPEF, outside CI.
# The routed design is the default. A SPEF case is run with
#   make spef-benchmark BENCHMARK_VERILOG=tests/cases/spef/tree.dfxtp_1.v \
#     BENCHMARK_SPEF=tests/cases/spef/tree.dfxtp_1.spef BENCHMARK_SDC=tests/cases/spef_opensta/dfxtp_1.sdc
# and BENCHMARK_TOP names the top module of a netlist that holds more than one.
BENCHMARK_VERILOG    ?= designs/routed/routed.v
BENCHMARK_SPEF       ?= designs/routed/routed.spef
BENCHMARK_SDC        ?= designs/routed/routed.sdc
BENCHMARK_TOP        ?=
BENCHMARK_TRANSITION ?= 0.1

spef-benchmark:
	BENCHMARK_CORNER=$(SIGNED) BENCHMARK_BUILD=$(BUILD) BENCHMARK_VERILOG=$(BENCHMARK_VERILOG) \
	  BENCHMARK_SPEF=$(BENCHMARK_SPEF) BENCHMARK_SDC=$(BENCHMARK_SDC) BENCHMARK_TOP=$(BENCHMARK_TOP) \
	  BENCHMARK_TRANSITION=$(BENCHMARK_TRANSITION) $(STA) flow/sta/spef_benchmark.tcl
