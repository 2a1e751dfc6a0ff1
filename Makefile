# ------------------------------------------------------------------------------
# Makefile  --  netlists, sizing, tests and sign-off of the LNA
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
LEAVES := lna_match lna_cascode lna_bias lna_tank
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist table size plots test tcltest signoff clean

all: netlist table

# ------------------------------------------------------------------------------
# netlists from the xschem schematics
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: circuit/%.sch circuit/%.sym circuit/ind_q10.sym circuit/ind_q10.spice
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
	gnuplot -e "run='build/signoff/lna.sim.rf/spec/rf/tt'" doc/plots/rf.gp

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
# tests and sign-off
# ------------------------------------------------------------------------------
test: tcltest size signoff

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/lna.toml

clean:
	rm -rf build
