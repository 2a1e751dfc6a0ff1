# ------------------------------------------------------------------------------
# Makefile  --  netlists, sizing, tests and sign-off of the LNA
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
LEAVES := lna_cin lna_cascode lna_bias lna_output
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist table size plots test tcltest signoff clean

all: netlist table

# ------------------------------------------------------------------------------
# netlists from the xschem schematics
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: circuit/%.sch circuit/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/circuit xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# tt S-parameter and noise table
# ------------------------------------------------------------------------------
table: netlist
	signoff sim signoff/lna.toml rf --corner tt --samples 0

# datasheet plots, committed as PNG
plots: table
	gnuplot -e "run='build/signoff/lna.sim.rf/spec/rf/tt'; corner='tt'" doc/plots/rf.gp

# ------------------------------------------------------------------------------
# fT of one M1 instance and the sizing that follows from it
# ------------------------------------------------------------------------------
# Extra gate load 80 fF: clamp 20, route 20 and M1's Cgd doubled by the cascode
# node. Drain route 25 fF and RFOUT pad 60 fF as in circuit/lna.spice.
size:
	@mkdir -p build/ft
	cp $(SPICEINIT) build/ft/.spiceinit
	cd build/ft && ngspice -b ../../benches/ft.sp > ft.log
	tclsh scripts/size_lna.tcl -ft_log build/ft/ft.log -n_m1 20 -ld_nh 1.8 -cextra_ff 80 -cwire_ff 25 -cpad_ff 60

# ------------------------------------------------------------------------------
# layouts of the core and the bias
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout_rules wells layout_plots

layout: build/layout/lna_bias.gds build/layout/lna_cascode.gds build/layout/lna_output.gds \
        build/layout/lna_cin.gds

# Magic runs in a folder of its own, because writeall drops every generated
# cell into the working folder, and it exits 0 after a script error.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/resistor_layers.py
	rm -rf build/layout/$* build/layout/$*_magic.gds build/layout/$*.resistors $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/$*.tcl > magic.log 2>&1 < /dev/null
	@grep -q "^$*.tcl: done" build/layout/$*/magic.log || \
	    { grep -n "Error" build/layout/$*/magic.log; echo "magic failed, see build/layout/$*/magic.log"; exit 1; }
	klayout -b -r layout/resistor_layers.py -rd source=build/layout/$*_magic.gds \
	    -rd boxes=build/layout/$*.resistors -rd target=$@

# LU.b and the wide-line spacing rules, measured by the project's own script
layout_rules: build/layout/lna_bias.gds build/layout/lna_cascode.gds build/layout/lna_output.gds \
        build/layout/lna_cin.gds
	tclsh scripts/layout_rules.tcl build/layout/lna_bias.gds build/layout/lna_cascode.gds \
	    build/layout/lna_output.gds build/layout/lna_cin.gds

# every n-well on VDD or carried as a ddnwpsub in the level above
LEVELS := circuit/lna_tank.spice circuit/lna_match.spice circuit/lna.spice

wells: build/layout/lna_bias.gds build/layout/lna_cascode.gds build/layout/lna_output.gds \
        build/layout/lna_cin.gds $(NETLISTS) $(LEVELS)
	tclsh scripts/wells.tcl -netlists build/netlist $(LEVELS:%=-above %) \
	    build/layout/lna_bias.gds build/layout/lna_cascode.gds build/layout/lna_output.gds \
	    build/layout/lna_cin.gds

layout_plots: doc/plots/layout_lna_bias.png doc/plots/layout_lna_cascode.png \
        doc/plots/layout_lna_output.png doc/plots/layout_lna_cin.png

doc/plots/layout_%.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ------------------------------------------------------------------------------
# merged extraction of the cascode core
# ------------------------------------------------------------------------------
.PHONY: ft_extracted

# Magic's flat extraction goes to a folder of its own: once the configuration
# names its own netlist, signoff extract writes that one to build/extracted.
build/extracted/magic/lna_cascode.spice: build/layout/lna_cascode.gds build/netlist/lna_cascode.spice
	signoff extract signoff/lna_cascode.toml -D merged= --to build/extracted/magic

build/extracted/lna_cascode_merged.spice: build/extracted/magic/lna_cascode.spice \
        build/netlist/lna_cascode.spice scripts/merge_fingers.tcl
	tclsh scripts/merge_fingers.tcl build/extracted/magic/lna_cascode.spice \
	    build/netlist/lna_cascode.spice $@

# Gate resistance and fT of the M1 array from the schematic, the merged and
# Magic's finger-by-finger netlist (not run in CI)
FT_DIR := build/ft_extracted
GROUP := tclsh scripts/device_group.tcl

ft_extracted: build/extracted/lna_cascode_merged.spice
	@mkdir -p $(FT_DIR)
	cp $(SPICEINIT) $(FT_DIR)/.spiceinit
	$(GROUP) build/netlist/lna_cascode.spice m1_schematic X G S VSS > $(FT_DIR)/m1_arrays.spice
	$(GROUP) build/netlist/lna_cascode.spice m1_schematic_bare X G S VSS -pre_layout 0 >> $(FT_DIR)/m1_arrays.spice
	$(GROUP) build/extracted/lna_cascode_merged.spice m1_merged X G S VSS >> $(FT_DIR)/m1_arrays.spice
	$(GROUP) build/extracted/magic/lna_cascode.spice m1_fingers X G S VSS >> $(FT_DIR)/m1_arrays.spice
	$(GROUP) build/extracted/lna_cascode_merged.spice m1_merged_wired X G S VSS -wiring >> $(FT_DIR)/m1_arrays.spice
	$(GROUP) build/extracted/magic/lna_cascode.spice m1_fingers_wired X G S VSS -wiring >> $(FT_DIR)/m1_arrays.spice
	cd $(FT_DIR) && ngspice -b ../../benches/ft_extracted.sp > ft_extracted.log
	@grep -q '^fingers_wired ' $(FT_DIR)/ft_extracted.log || { echo "no table in $(FT_DIR)/ft_extracted.log"; exit 1; }
	@sed -n '/^vgs_v = /,/^fingers_wired /p' $(FT_DIR)/ft_extracted.log

# ------------------------------------------------------------------------------
# headroom and crossings (not run in CI)
# ------------------------------------------------------------------------------
.PHONY: headroom crossings

CROSSINGS     := benches/crossings.toml
CORNERS       := tt ss_hot ss_cold ff_cold
CROSS_CORNERS := ff_hot_low ss_cold_high ss_cold_bcs ff_cold_wcs

# VDS above VDSAT of M1, M2, MB, MBC and MP3 on the schematic. signoff sim
# empties a bench's folder on every run, so the corners run one after another.
headroom: netlist
	@mkdir -p build/headroom
	for corner in $(CORNERS) $(CROSS_CORNERS); do \
	    signoff sim $(CROSSINGS) headroom --corner $$corner --schematic --samples 0 || exit 1; \
	done > build/headroom/headroom.log
	tclsh scripts/headroom_table.tcl build/headroom/headroom.log > build/headroom/table.txt
	cat build/headroom/table.txt

# each block's shortest bench once at every crossing
crossings: netlist layout build/extracted/lna_cascode_merged.spice
	@mkdir -p build/crossings
	for corner in $(CROSS_CORNERS); do \
	    for bench in rf cascode bias output cin; do \
	        signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0; \
	    done; \
	done > build/crossings/crossings.log 2>&1 || true
	grep -E '^(rf|cascode|bias|output|cin) [a-z_]+:|^row ' build/crossings/crossings.log | tee build/crossings/summary.txt
	@test $$(grep -cE '^(rf|cascode|bias|output|cin) [a-z_]+:' build/crossings/summary.txt) -eq 20 || \
	    { echo "build/crossings/summary.txt: expected 20 bench lines"; exit 1; }

# ------------------------------------------------------------------------------
# Touchstone files and corner plots (not run in CI)
# ------------------------------------------------------------------------------
.PHONY: touchstone noise_params plots_corners stability_plot wake_plot

EXTRACTED := netlist layout build/extracted/lna_cascode_merged.spice
RF_RUN    := build/signoff/lna.sim.rf/spec/rf
WAKE_RUN  := build/signoff/crossings.sim.wake_plot/spec/wake_plot/tt

# signoff sim empties the rf folder of every corner on each run, so every
# file is taken from its run before the next corner starts. The check wants
# the option line, nine numbers a line at rising frequency, as many points as
# rf_sp.dat and S21 at 5.9 GHz within 2 mdB of the figure the bench prints,
# then the noise block of build/noise_params/CORNER.txt: five numbers a line,
# starting below the last S-parameter frequency and rising, one line for each
# row of the table. A row that fails at a corner does not stop the files, but
# a run that printed no s21_5g9_db does.
touchstone: $(EXTRACTED) noise_params
	@mkdir -p build/touchstone
	@for corner in $(CORNERS); do \
	    rm -f build/touchstone/lna_$$corner.s2p; \
	    signoff sim signoff/lna.toml rf --corner $$corner --samples 0 > build/touchstone/rf_$$corner.log; \
	    sed -n 1p build/touchstone/rf_$$corner.log; \
	    cp $(RF_RUN)/$$corner/rf.s2p build/touchstone/lna_$$corner.s2p || exit 1; \
	    tclsh scripts/noise_params.tcl -touchstone build/noise_params/$$corner.txt \
	        >> build/touchstone/lna_$$corner.s2p || exit 1; \
	    points=$$(($$(wc -l < $(RF_RUN)/$$corner/rf_sp.dat) - 1)); \
	    noise_points=$$(($$(grep -vc '^#' build/noise_params/$$corner.txt) - 1)); \
	    figure=$$(sed -n "s/^rf $$corner: .*s21_5g9_db=\([-0-9.]*\).*/\1/p" build/touchstone/rf_$$corner.log); \
	    awk -v points=$$points -v noise_points=$$noise_points -v figure="$$figure" ' \
	        /^!/ { next } \
	        /^#/ { if (options++ || $$0 != "# Hz S RI R 50") bad = "option line " $$0; next } \
	        { \
	            if (!options) bad = "data before the option line"; \
	            for (i = 1; i <= NF; i++) if ($$i !~ /^[-+]?[0-9]+\.[0-9]+e[-+][0-9]+$$/) bad = "line " FNR ": " $$i; \
	            if (rows && !noise && $$1 <= last) { noise = 1; last = 0 } \
	            if (noise) { \
	                if (NF != 5) bad = "noise line " FNR " has " NF " fields"; \
	                if ($$1 <= last) bad = "noise frequency falls at line " FNR; \
	                last = $$1; noise_rows++; next; \
	            } \
	            if (NF != 9) bad = "line " FNR " has " NF " fields"; \
	            last = $$1; rows++; \
	            if ($$1 == 5.9e9) s21 = 10 * log(($$4)^2 + ($$5)^2) / log(10); \
	        } \
	        END { \
	            if (bad == "" && rows != points) bad = rows + 0 " points, rf_sp.dat has " points; \
	            if (bad == "" && noise_rows != noise_points) bad = noise_rows + 0 " noise points, the table has " noise_points; \
	            if (bad == "" && s21 == "") bad = "no point at 5.9 GHz"; \
	            if (bad == "" && (figure == "" || (s21 - figure)^2 > 4e-6)) \
	                bad = sprintf("S21 %.4f dB at 5.9 GHz, the bench prints s21_5g9_db = %s", s21, figure); \
	            if (bad != "") { print FILENAME ": " bad; exit 1 } \
	            printf "%s: %d points, S21 %.3f dB at 5.9 GHz, %d noise points\n", FILENAME, rows, s21, noise_rows; \
	        }' build/touchstone/lna_$$corner.s2p || exit 1; \
	done

# Noise parameters at every corner from the noise_params bench, each checked
# against the noise figure of the rf bench at the same corner. signoff sim
# exits 1 when a row of rf misses, so that run is judged by its first line.
NOISE_RUN := build/signoff/crossings.sim.noise_params/spec/noise_params

noise_params: $(EXTRACTED)
	@mkdir -p build/noise_params
	@for corner in $(CORNERS); do \
	    rm -f build/noise_params/$$corner.txt; \
	    signoff sim $(CROSSINGS) noise_params --corner $$corner --samples 0 \
	        > build/noise_params/bench_$$corner.log || { cat build/noise_params/bench_$$corner.log; exit 1; }; \
	    signoff sim signoff/lna.toml rf --corner $$corner --samples 0 > build/noise_params/rf_$$corner.log; \
	    grep -q "^rf $$corner: .*nf_max_db=" build/noise_params/rf_$$corner.log || \
	        { echo "rf at $$corner printed no figures, see build/noise_params/rf_$$corner.log"; exit 1; }; \
	    tclsh scripts/noise_params.tcl -table $(NOISE_RUN)/$$corner $(RF_RUN)/$$corner $$corner \
	        > build/noise_params/$$corner.txt.part || exit 1; \
	    mv build/noise_params/$$corner.txt.part build/noise_params/$$corner.txt; \
	    cat build/noise_params/$$corner.txt; echo; \
	done

# S-parameters and noise figure at the corner of least S21 and largest NF
plots_corners: $(EXTRACTED)
	signoff sim signoff/lna.toml rf --corner ss_hot --samples 0
	gnuplot -e "run='$(RF_RUN)/ss_hot'; corner='ss_hot'" doc/plots/rf.gp

# K, mu and |delta| to 60 GHz at tt and at ff_cold, the corner of least K,
# on the rf bench's 25 MHz grid. Each corner's table is taken before the next
# run empties the rf folder. signoff sim exits 1 when k_wide misses above
# 20 GHz, so a run is judged by its first line and its folder instead.
STABILITY_SWEEP := --at sp_stop=60e9 --at sp_points=2397

stability_plot: $(EXTRACTED)
	@mkdir -p build/plots
	for corner in tt ff_cold; do \
	    signoff sim signoff/lna.toml rf --corner $$corner --samples 0 $(STABILITY_SWEEP) \
	        > build/plots/rf_$$corner.log; \
	    sed -n 1p build/plots/rf_$$corner.log | grep "^rf $$corner sp_points=.* k_min=" || \
	        { echo "rf at $$corner printed no figures, see build/plots/rf_$$corner.log"; exit 1; }; \
	    run=$$(ls -d $(RF_RUN)/$${corner}_sp_points_*); \
	    test -d "$$run" || { echo "no 60 GHz run of rf at $$corner"; exit 1; }; \
	    tclsh scripts/stability_curve.tcl $$run build/plots/stability_$$corner.dat || exit 1; \
	done
	gnuplot -e "tt='build/plots/stability_tt.dat'; ff_cold='build/plots/stability_ff_cold.dat'" doc/plots/stability.gp

# supply current and output envelope from EN, about 30 minutes at tt
wake_plot: $(EXTRACTED)
	signoff sim $(CROSSINGS) wake_plot --corner tt --samples 0
	gnuplot -e "run='$(WAKE_RUN)'" doc/plots/wake.gp

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: tcltest size layout_rules wells signoff

tcltest:
	tclsh tests/all.tcl

# every configuration in signoff/, the drawn blocks first
signoff: netlist layout build/extracted/lna_cascode_merged.spice
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/lna_cin.toml
	signoff run signoff/lna_cascode.toml
	signoff run signoff/lna_bias.toml
	signoff run signoff/lna_output.toml
	signoff run signoff/lna.toml

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# stability sweep and inductor Q plot (not run in CI)
# ------------------------------------------------------------------------------
.PHONY: stability_sweep pad_table ind_q10_plot stress_hold

RETURNS := 0.01n 0.05n 0.1n 0.2n 0.25n 0.3n 0.4n 0.5n
BONDS   := 0.5n 2n
QS      := 8 10 15

# Least K of the rf bench for each ground return swept with the other at
# 0.1 nH, for both swept together, and for the VDD bond wire, at Q 8, 10 and
# 15, one case at a time. signoff sim exits 1 where a row misses, which the
# large returns may show, so the table is checked by its row count instead.
# scripts/stability_limits.tcl then gives the largest return of each ground
# up to which K stays above 1.
STABILITY_CASES := $(sort $(foreach r,$(RETURNS),1n:$(r):0.1n 1n:0.1n:$(r) 1n:$(r):$(r))) \
                   $(foreach b,$(BONDS),$(b):0.1n:0.1n)

stability_sweep: netlist layout build/extracted/lna_cascode_merged.spice
	@mkdir -p build/stability
	for corner in tt ff_cold; do for case in $(STABILITY_CASES); do \
	    set -- $$(echo $$case | tr : ' '); \
	    signoff sim signoff/lna.toml rf --corner $$corner --samples 0 -j 3 \
	        --at q_ind=$$(echo $(QS) | tr ' ' ,) \
	        --at l_bond=$$1 --at l_return=$$2 --at l_return_o=$$3 | grep '^rf '; \
	done; done > build/stability/rf.log
	@{ printf '%-8s %-4s %-8s %-10s %-10s %s\n' corner q l_bond l_return l_return_o k_min; \
	  sed -n 's/^rf \([a-z_]*\) l_bond=\([0-9.]*n\) l_return=\([0-9.]*n\) l_return_o=\([0-9.]*n\) q_ind=\([0-9]*\)[.0]*:.* k_min=\([-0-9.e]*\),.*/\1 \5 \2 \3 \4 \6/p' \
	      build/stability/rf.log | awk '{ printf "%-8s %-4s %-8s %-10s %-10s %s\n", $$1, $$2, $$3, $$4, $$5, $$6 }'; \
	} > build/stability/k_min.txt
	@test $$(wc -l < build/stability/k_min.txt) -eq $$((6 * $(words $(STABILITY_CASES)) + 1)) || \
	    { echo "build/stability/k_min.txt: expected $$((6 * $(words $(STABILITY_CASES)))) rows"; exit 1; }
	cat build/stability/k_min.txt
	tclsh scripts/stability_limits.tcl build/stability/k_min.txt | tee build/stability/limits.txt

# S11, S21 and K of the rf bench against the RFIN pad: none, 30, 60 and
# 120 fF on the chip's VSS, and 60 fF returned to the board's ground. A case
# is name:pad_fitted:c_pad:pad_to_board. As in stability_sweep, rows that miss
# make signoff sim exit 1, so the table is checked by its row count.
PAD_CORNERS := tt ss_hot ff_cold
PAD_CASES   := none:0:60f:0 30f:1:30f:0 60f:1:60f:0 120f:1:120f:0 60f:1:60f:1

pad_table: $(EXTRACTED)
	@mkdir -p build/pad
	for corner in $(PAD_CORNERS); do for case in $(PAD_CASES); do \
	    set -- $$(echo $$case | tr : ' '); \
	    signoff sim signoff/lna.toml rf --corner $$corner --samples 0 \
	        --at pad_fitted=$$2 --at c_pad=$$3 --at pad_to_board=$$4 | sed -n 1p | sed "s/^/$$1 $$2 $$4 /"; \
	done; done > build/pad/rf.log
	@{ printf '%-8s %-6s %-7s %-12s %-12s %s\n' corner pad return s11_max_db s21_min_db k_min; \
	  awk '$$4 ~ /^rf$$/ { \
	      line = $$0; s11 = s21 = k = ""; \
	      if (match(line, /s11_max_db=[-0-9.e]+/)) s11 = substr(line, RSTART + 11, RLENGTH - 11); \
	      if (match(line, /s21_min_db=[-0-9.e]+/)) s21 = substr(line, RSTART + 11, RLENGTH - 11); \
	      if (match(line, / k_min=[-0-9.e]+/)) k = substr(line, RSTART + 7, RLENGTH - 7); \
	      if (s11 == "" || s21 == "" || k == "") next; \
	      pad = $$2 == 0 ? "none" : $$1; \
	      where = $$2 == 0 ? "-" : ($$3 == 1 ? "board" : "chip"); \
	      printf "%-8s %-6s %-7s %-12s %-12s %s\n", $$5, pad, where, s11, s21, k }' build/pad/rf.log; \
	} > build/pad/table.txt
	@test $$(wc -l < build/pad/table.txt) -eq $$(($(words $(PAD_CORNERS)) * $(words $(PAD_CASES)) + 1)) || \
	    { echo "build/pad/table.txt: expected $$(($(words $(PAD_CORNERS)) * $(words $(PAD_CASES)))) rows"; exit 1; }
	cat build/pad/table.txt

# The stress bench with the 0 dBm step held 200 ns, its default, at Q 10 and
# Q 15 at every corner. CI runs the rows stress_pin and stress_pin_q15 with a
# 20 ns hold, because one 200 ns run takes about 20 minutes; this record
# shows the peaks, the supply current and M1's gate drift over the long
# hold. --at takes the place of a row's own value, so the two EN high rows
# run with the 200 ns hold, and the EN low rows (run_high=0 with run_low=0)
# make no run and print an error. Each run is judged by the post script's
# log in its folder.
STRESS_RUN := build/signoff/lna.sim.stress/spec/stress

stress_hold: $(EXTRACTED)
	@mkdir -p build/stress_hold
	signoff sim signoff/lna.toml stress --corner $(shell echo $(CORNERS) | tr ' ' ,) --samples 0 \
	    --at t_hold=200n --at run_low=0 > build/stress_hold/stress.log || true
	@for corner in $(CORNERS); do for q in run_low q_ind_15; do \
	    log=$$(ls $(STRESS_RUN)/$${corner}_$${q}*_t_hold_200n/post.log) || exit 1; \
	    grep -q "^pin_safe_dbm = " $$log && grep -q "^hold_ns = 200.0" $$log || \
	        { echo "no 200 ns figures in $$log"; exit 1; }; \
	    printf "%-8s %-6s " $$corner "$$(test $$q = run_low && echo "Q 10" || echo "Q 15")"; \
	    grep "^cascode_m1_vgs \|^step7_pair_v\|^pin_safe_dbm\|^i_rest_ma\|^i_top_ma\|^gate_drift_mv" $$log | \
	        sed 's/ = /=/' | tr '\n' ' '; echo; \
	done; done > build/stress_hold/summary.txt
	@cat build/stress_hold/summary.txt

# Q of ind_q10 from 0.1 to 20 GHz, committed as PNG
ind_q10_plot:
	@mkdir -p build/ind_q10
	cd build/ind_q10 && ngspice -b ../../benches/ind_q10_q.sp > ind_q10_q.log
	gnuplot -e "data='build/ind_q10/ind_q10_q.dat'" doc/plots/ind_q10_q.gp

# ------------------------------------------------------------------------------
# input power sweep of the real-number model (not run in CI)
# ------------------------------------------------------------------------------
.PHONY: model_sweep

MODEL_PARAMS := build/signoff/lna.sim.model/spec/model/tt

# compression and two-tone plots from the model at tt, committed as PNG
model_sweep: netlist
	signoff sim signoff/lna.toml model --corner tt --samples 0
	@mkdir -p build/model_sweep
	iverilog -g2012 -I $(MODEL_PARAMS) -I model -s lna_rnm_sweep -o build/model_sweep/sweep.vvp \
	    model/lna_rnm.sv model/lna_rnm_sweep.sv
	vvp -n build/model_sweep/sweep.vvp +run=build/model_sweep
	gnuplot -e "run='build/model_sweep'" doc/plots/model.gp
