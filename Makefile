PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := vco vco_replica saff tspc xor dac_flop dac_array clkbuf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlist rtl layout test staircase signoff check sine dac_load mismatch chain crossed clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is read back for the marks it leaves
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -qiE 'symbol not found|unresolved|\?[0-9]' $@ build/xschem/$*.log || { echo "netlist of $* is incomplete"; exit 1; }

# drawn dac_array: Magic writes the GDS, then the resistors get the implant marks that Magic leaves out
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl layout/resistor_marks.py
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac_array.tcl < /dev/null > build/layout.log 2>&1
	@test -f $@ || { echo "magic wrote no $@, see build/layout.log"; exit 1; }
	$(PYTHON_EXE) layout/resistor_marks.py $@

# picture of the drawn array for the documents, committed
doc/dac_array_layout.png: build/layout/dac_array.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

rtl: build/encoder.vvp

build/encoder.vvp: rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

# converter at the typical corner, prints the staircase
staircase: all
	signoff sim signoff/adc.toml converter --corner tt

# tap chains of both quantizers with the clock driver: power by block at tt, slow and fast, and
# late SAFF decisions at every corner with 80 and 200 ps tap edges (about an hour on eight cores)
CHAIN_CORNERS := tt slow fast ss_hot ff_cold ff_low_hot sf fs
chain: all
	@mkdir -p build/chain
	for corner in tt slow fast; do \
	  $(PYTHON) benches/chain.py power --corner $$corner --out build/chain/power_$$corner > build/chain/power_$$corner.txt & \
	done; wait
	for corner in $(CHAIN_CORNERS); do for edge in 40 550; do \
	  $(PYTHON) benches/chain.py sweep --find-centre --corner $$corner --source-edge $$edge --step 1 \
	    --span-before 20 --span-after 12 --out build/chain/late_$${corner}_$$edge > build/chain/late_$${corner}_$$edge.txt & \
	done; done; wait
	@tail -n +1 build/chain/*.txt

signoff: all
	signoff run signoff/adc.toml

# everything that CI runs after the build
check: test signoff

# records too long for CI; each prints its figures and the time it took
RECORDS := build/records

sine: all
	@mkdir -p $(RECORDS)
	rm -rf $(RECORDS)/sine
	start=$$(date +%s); \
	signoff sim signoff/records/adc_records.toml sine --corner tt --out $(RECORDS)/sine && \
	echo "sine record took $$(( $$(date +%s) - start )) s"

dac_load: all
	@mkdir -p $(RECORDS)
	for corner in tt slow fast; do \
	  rm -rf $(RECORDS)/dac_load_$$corner; \
	  signoff sim signoff/records/adc_records.toml dac_load --corner $$corner --out $(RECORDS)/dac_load_$$corner || exit 1; \
	done

mismatch: all
	@mkdir -p $(RECORDS)
	pids=; for corner in tt slow fast; do \
	  rm -rf $(RECORDS)/mismatch_$$corner; \
	  signoff sim signoff/adc.toml path2 --corner $$corner --samples 5 --out $(RECORDS)/mismatch_$$corner \
	    > $(RECORDS)/mismatch_$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 4 $(RECORDS)/mismatch_*.txt; exit $$status

# shortest bench of each block at the crossed corners, four runs at a time
CROSSED_CORNERS := slow_hot fast_low_hot fast_cold sf fs slow_passives_best fast_passives_worst
CROSSED_BENCHES := vco path2_step dac_noise dac_headroom vtoi_loop startup
crossed: all
	@mkdir -p $(RECORDS)
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "$$bench $$corner"; \
	done; done | xargs -P 4 -n 2 sh -c 'rm -rf $(RECORDS)/crossed_$$0_$$1; \
	  signoff sim signoff/records/adc_crossed.toml $$0 --corner $$1 --out $(RECORDS)/crossed_$$0_$$1 \
	  > $(RECORDS)/crossed_$$0_$$1.txt 2>&1; echo "$$0 $$1 exit $$?"'
	@tail -n 3 $(RECORDS)/crossed_*.txt

clean:
	rm -rf build
