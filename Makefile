# wacsf build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# top_is_subckt gives a real .subckt with the normal device format, which carries
# ad as pd ps. lvs_netlist would also give a .subckt but switches to lvs_format,
# which drops them.
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory' --tcl 'set top_is_subckt 1'

# Give xschem a HOME, because it crashes without a writable ~/.xschem.
XSCHEM_HOME = $(if $(HOME),$(HOME),$(CURDIR)/build/home)

NETLIST_DIR = build/netlist
SCHEMATICS = $(sort $(wildcard xschem/*.sch))
NETLISTS = $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(SCHEMATICS))

# Port order of each leaf
PORTS_wacsf_phase = VDD VSS CLK TRK TRKB HLD HLDB
PORTS_wacsf_inbuf = VDD VSS INP INN BUFP BUFN RBUFP RBUFN VBPI
PORTS_wacsf_gate = VDD VSS BUFP BUFN RBUFP RBUFN GP GN LP LN TRK TRKB MODE VBNL
PORTS_wacsf_core = VDD VSS GP GN LP LN HP HN HLD HLDB VBNS
PORTS_wacsf_outbuf = VDD VSS HP HN OUTP OUTN VBPO VBNO XPA XPB XNA XNB
PORTS_wacsf_bias = VDD VSS IBIAS MODE VBPI VBNS VBNL VBPO VBNO

# Netlist checks
define check_netlist
function fail(text) { print FILENAME ": " text > "/dev/stderr"; bad = 1; exit 1 }
function check(card,    model) {
  if (card !~ /^[Xx]/ || !match(card, /sky130_fd_pr__[np]fet[a-z0-9_]*/)) return
  model = substr(card, RSTART, RLENGTH)
  if (card !~ / ad=/ || card !~ / as=/ || card !~ / pd=/ || card !~ / ps=/)
    fail(model " card without ad as pd ps: " card)
}
/^\+/ { card = card substr($$0, 2); next }
{ check(card); card = $$0 }
/^\.subckt / {
  subckts++
  if ($$2 != cell) fail(".subckt is named " $$2 ", expected " cell)
  if (NF < 3) fail(".subckt " cell " has no ports")
  line = $$3
  for (i = 4; i <= NF; i++) line = line " " $$i
  if (ports != "" && line != ports) fail("ports are \"" line "\", expected \"" ports "\"")
}
/^\.ends/ { ends++ }
/^[A-Za-z]/ && subckts == 1 && ends == 0 { devices++ }
END {
  if (bad) exit 1
  check(card)
  if (bad) exit 1
  if (subckts != 1 || ends != 1) fail("expected one .subckt and one .ends")
  if (devices == 0) fail(".subckt " cell " is empty")
}
endef
export check_netlist

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)
	@test -n "$(SCHEMATICS)" || { echo "no schematics in xschem/" >&2; exit 1; }

# Remove the old netlist first and rename the new one into place only after the
# checks, so that a failed run leaves nothing to simulate by mistake. Give each run
# its own XSCHEM_TMP_DIR, because xschem seeds its scratch folder names from the
# current second and runs started together under make -j collide and abort.
$(NETLIST_DIR)/%.spice: xschem/%.sch Makefile
	@test -f $(XSCHEMRC) || { echo "no xschemrc at $(XSCHEMRC), check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D) "$(XSCHEM_HOME)/.xschem"
	@rm -rf $@ $@.tmp $@.log $@.out $@.scratch
	@mkdir $@.scratch
	@HOME="$(XSCHEM_HOME)" PDK_ROOT="$(PDK_ROOT)" PDK="$(PDK)" \
		$(XSCHEM) --preinit 'set XSCHEM_TMP_DIR $(CURDIR)/$@.scratch' $(XSCHEM_FLAGS) \
		-l $@.log -o $(@D) -N $(@F).tmp $< > $@.out 2>&1; \
	status=$$?; rm -rf $@.scratch; \
	if [ $$status -ne 0 ]; then \
		cat $@.out >&2; grep -s -e '^Error' -e '^Warning' $@.log >&2; \
		grep -s 'IS MISSING' $@.tmp >&2; echo "$<: xschem failed" >&2; exit 1; \
	fi
	@test -s $@.tmp || { echo "$<: no netlist written" >&2; exit 1; }
	@grep -s '^Warning' $@.log >&2 || true
	@if grep -n 'IS MISSING' $@.tmp >&2 || grep -iE '^error|failed$$' $@.log $@.out >&2; then \
		echo "$<: xschem reported a problem" >&2; exit 1; fi
	@awk -v cell='$*' -v ports='$(PORTS_$*)' "$$check_netlist" $@.tmp
	@mv $@.tmp $@
	@rm -f $@.log $@.out
	@echo "netlisted $<"

# Remove schematic netlists only
clean:
	rm -rf $(foreach netlist,$(NETLISTS),$(netlist) $(netlist).tmp $(netlist).log \
		$(netlist).out $(netlist).scratch)

# Level table at each corner
LEVEL_CORNERS = tt ss_cold ff_hot
LEVEL_TOP = benches/levels_top.spice

# The levels bench carries its own copy of the top level with 0 V sources between the
# leaves. With each source's leaf pin joined back to its net, the copy must read as
# spice/wacsf.spice, so that a change to the top level can't leave the bench behind.
define join_probes
/^\*/ || NF == 0 { next }
NR == FNR { if ($$1 ~ /^[Vv]/ && NF == 4 && $$4 == "0") net[$$2] = $$3; next }
$$1 ~ /^[Vv]/ && ($$2 in net) { next }
{ for (i = 1; i <= NF; i++) if ($$i in net) $$i = net[$$i]; $$1 = $$1; print }
endef
export join_probes

.PHONY: levels levels-top
levels-top:
	@mkdir -p build
	@awk "$$join_probes" $(LEVEL_TOP) $(LEVEL_TOP) > build/levels_top.joined
	@awk '/^\*/ || NF == 0 { next } { $$1 = $$1; print }' spice/wacsf.spice > build/levels_top.reference
	@test -s build/levels_top.reference || { echo "levels: spice/wacsf.spice is empty" >&2; exit 1; }
	@diff build/levels_top.reference build/levels_top.joined >&2 || \
	  { echo "levels: $(LEVEL_TOP) no longer matches spice/wacsf.spice" >&2; exit 1; }

# Six cases a corner, each with a row for either half
levels: netlists layout levels-top
	@for corner in $(LEVEL_CORNERS); do \
	  signoff sim signoff/wacsf.toml levels --corner $$corner -j 1 --samples 0 > /dev/null || exit 1; \
	  log=build/signoff/wacsf.sim.levels/spec/levels/$$corner/run.log; \
	  echo "== $$corner (mode 1 is scan, 0 is low power; input is differential, V)"; \
	  grep -E "^(mode  input|[01]  )" $$log || { echo "levels: no table in $$log"; exit 1; }; \
	  for half in p n; do \
	    lines=$$(grep -cE "^[01]  [-0-9.]+  $$half  " $$log); \
	    [ "$$lines" -eq 6 ] || { echo "levels: $$lines of 6 rows of the $$half half in $$log"; exit 1; }; \
	  done; \
	done

# Function bench at tt, without the mismatch samples
.PHONY: function
function: netlists layout
	@signoff sim signoff/wacsf.toml function --corner tt -j 1 --samples 0
	@post=build/signoff/wacsf.sim.function/spec/function/tt/post.log; \
	  grep -s '^held' $$post || { echo "function: no held samples in $$post" >&2; exit 1; }

# Measurement tests alone
.PHONY: test
test:
	tclsh tests/all.tcl

# Everything CI runs
CONFIGURATIONS = $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# The configurations run side by side, because the long one leaves cores idle in its
# faults phase, and each log is printed whole once all have ended.
CHECK_DIR = build/check

.PHONY: check
check: netlists layout levels-top
	@test -n "$(CONFIGURATIONS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@rm -rf $(CHECK_DIR) && mkdir -p $(CHECK_DIR)
	@for configuration in $(CONFIGURATIONS); do \
	  name=$$(basename $$configuration .toml); \
	  { signoff run $$configuration > $(CHECK_DIR)/$$name.log 2>&1; \
	    echo $$? > $(CHECK_DIR)/$$name.status; } & \
	done; wait
	@failed=0; for configuration in $(CONFIGURATIONS); do \
	  name=$$(basename $$configuration .toml); \
	  echo "== signoff run $$configuration"; \
	  cat $(CHECK_DIR)/$$name.log; \
	  status=$$(cat $(CHECK_DIR)/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "== $$configuration ended with status $$status"; failed=1; }; \
	done; [ $$failed = 0 ]
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	tclsh tests/all.tcl

# Crossings outside the locked corners
CROSSING_BENCHES = levels phase acq_scan stability
CROSSINGS = ss_cold_rc_low ff_hot_1v71 ff_hot_rc_high sf_cold sf_hot sf_hot_1v89 fs_cold fs_hot

# Process, supply, temperature, passives
CROSSING_ss_cold_rc_low = ss 1.71 -20 low
CROSSING_ff_hot_1v71 = ff 1.71 85 low
CROSSING_ff_hot_rc_high = ff 1.89 85 high
CROSSING_sf_cold = sf 1.71 -20 nominal
CROSSING_sf_hot = sf 1.71 85 nominal
CROSSING_sf_hot_1v89 = sf 1.89 85 nominal
CROSSING_fs_cold = fs 1.71 -20 nominal
CROSSING_fs_hot = fs 1.71 85 nominal

CROSSING_DIR = build/crossings
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),\
	$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_DIR)/$(crossing)/$(bench).log))

# Scratch configuration per crossing
define crossing_config
set -- $(CROSSING_$(1)); \
test $$# -eq 4 || { echo "crossings: $(1) needs process, supply, temperature and passives" >&2; exit 1; }; \
{ echo '# scratch configuration of make crossings'; \
  echo 'include = "signoff/wacsf.toml"'; \
  echo 'name = "crossing_$(1)"'; \
  echo; \
  echo '[[corner]]'; \
  echo 'name = "$(1)"'; \
  echo "process = \"$$1\""; \
  echo "vdd = $$2"; \
  echo "temp = $$3"; \
  if [ "$$4" != nominal ]; then echo "res = \"$$4\""; echo "cap = \"$$4\""; fi; \
} > $(CROSSING_DIR)/$(1).toml && signoff validate $(CROSSING_DIR)/$(1).toml > /dev/null
endef

.PHONY: crossings crossing-runs

# Two runs at a time
crossings: netlists layout
	@rm -rf $(CROSSING_DIR) $(foreach crossing,$(CROSSINGS),build/signoff/crossing_$(crossing).*)
	@mkdir -p $(foreach crossing,$(CROSSINGS),$(CROSSING_DIR)/$(crossing))
	@$(foreach crossing,$(CROSSINGS),$(call crossing_config,$(crossing)) || exit 1;)
	@$(MAKE) --no-print-directory -j2 crossing-runs
	@$(MAKE) --no-print-directory crossings-table

# Table from the last logs
.PHONY: crossings-table
crossings-table:
	tclsh doc/crossings.tcl $(CROSSING_DIR) doc/crossings.md \
		"$(CROSSING_BENCHES)" \
		"$(foreach crossing,$(CROSSINGS),$(crossing) $(CROSSING_$(crossing)))"

crossing-runs: $(CROSSING_RUNS)

# Append the exit status to the log instead of stopping, so that the other runs go
# on and the table records the miss.
$(CROSSING_DIR)/%.log:
	@echo "crossing $(*D): $(*F)"
	@signoff sim $(CROSSING_DIR)/$(*D).toml $(*F) --corner $(*D) > $@ 2>&1; \
	  echo "exit $$?" >> $@

# Drawn core, Magic script
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_DIR = build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/wacsf_core.gds

# Search the log and require a new GDS, because Magic exits 0 after a Tcl error.
$(LAYOUT_DIR)/wacsf_core.gds: layout/wacsf_core.tcl Makefile
	@test -f $(MAGICRC) || { echo "no magicrc at $(MAGICRC), check PDK_ROOT" >&2; exit 1; }
	@rm -rf $(LAYOUT_DIR) build/layout.log
	@mkdir -p build
	@PDK_ROOT="$(PDK_ROOT)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/wacsf_core.tcl \
		> build/layout.log 2>&1 < /dev/null; \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -n -i -E "error|can't|couldn't be written" build/layout.log >&2; then \
		echo "layout/wacsf_core.tcl: magic failed, see build/layout.log" >&2; rm -f $@; exit 1; fi
	@test -s $@ || { echo "layout/wacsf_core.tcl: no GDS written" >&2; exit 1; }
	@echo "drew $@"

# Core picture, fresh build
PYTHON_EXE ?= python3
LAYOUT_PNG = doc/wacsf_core_layout.png

.PHONY: layout-png
layout-png:
	@rm -rf $(LAYOUT_DIR)
	@$(MAKE) --no-print-directory layout
	$(PYTHON_EXE) layout/wacsf_core_png.py $(LAYOUT_DIR)/wacsf_core.gds \
		$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp $(LAYOUT_DIR)/wacsf_core.png
	convert $(LAYOUT_DIR)/wacsf_core.png -trim -resize 700x -colors 64 -define png:exclude-chunks=date,time \
		-set comment "made by make layout-png from layout/wacsf_core.tcl" $(LAYOUT_PNG)
	@ls -l $(LAYOUT_PNG)

# Datasheet plots: fresh runs of the plotted benches at tt, two at a time, then the
# PNGs in doc/ from the waveform files that the benches write in their run folders
DATASHEET_DIR = build/datasheet
DATASHEET_BENCHES = sfdr_scan sfdr_lp acq_scan acq_lp feedthrough droop
DATASHEET_AT_droop = --at temp=85
DATASHEET_CORNER_droop = tt_temp_85.0
DATASHEET_FOLDERS = $(foreach bench,$(DATASHEET_BENCHES),\
	$(bench)=build/signoff/wacsf.sim.$(bench)/spec/$(bench)/$(or $(DATASHEET_CORNER_$(bench)),tt))

.PHONY: datasheet datasheet-runs datasheet-plots

datasheet: netlists layout
	@rm -rf $(DATASHEET_DIR) $(foreach bench,$(DATASHEET_BENCHES),build/signoff/wacsf.sim.$(bench))
	@mkdir -p $(DATASHEET_DIR)
	@$(MAKE) --no-print-directory -j2 datasheet-runs
	@$(MAKE) --no-print-directory datasheet-plots

datasheet-runs: $(foreach bench,$(DATASHEET_BENCHES),$(DATASHEET_DIR)/$(bench).log)

# signoff sim exits 1 when a row is missed (droop_mux is, at 85 C), so its status is
# kept on the log's last line and the run goes on. A run that stopped leaves no
# waveform or printed figure, and the plots then fail. Each run uses one core and
# leaves out the mismatch samples, which signoff sim would otherwise run side by side.
$(DATASHEET_DIR)/%.log:
	@signoff sim signoff/wacsf.toml $* --corner tt $(DATASHEET_AT_$*) -j 1 --samples 0 > $@ 2>&1; \
	  echo "exit $$?" >> $@; cat $@

# The plots alone, from the last runs
datasheet-plots:
	tclsh doc/datasheet_plots.tcl $(DATASHEET_DIR)/plots doc $(DATASHEET_FOLDERS)

# Supply power at every locked corner and skew, both supplies
POWER_DIR = build/power

# Corner, process, supply, temperature, configuration
POWER_POINTS = \
	tt tt 1.8 25 wacsf \
	ss_cold ss 1.71 -20 wacsf ss_cold ss 1.89 -20 wacsf \
	ff_hot ff 1.71 85 wacsf ff_hot ff 1.89 85 wacsf \
	fs_skew fs 1.71 85 wacsf_skew fs_skew fs 1.89 85 wacsf_skew \
	sf_skew sf 1.71 -20 wacsf_skew sf_skew sf 1.89 -20 wacsf_skew

# Runs whose rows miss (fs_skew at 1.89 V is above the skew bound, which holds at
# 1.71 V) still print their figures, so the status is not checked here; the table
# fails on any run that printed none.
.PHONY: power-table
power-table: netlists layout
	@rm -rf $(POWER_DIR) && mkdir -p $(POWER_DIR)
	@set -- $(POWER_POINTS); points=; while [ $$# -ge 5 ]; do \
	  echo "power: $$1 at $$3 V"; \
	  signoff sim signoff/$$5.toml power --corner $$1 --at vdd=$$3 -j 1 \
	    --out $(POWER_DIR)/$$1_$$3 > $(POWER_DIR)/$$1_$$3.log 2>&1; \
	  points="$$points $$1 $$2 $$3 $$4 $(POWER_DIR)/$$1_$$3/spec/power/$$1_vdd_$$3"; \
	  shift 5; \
	done; tclsh doc/power_table.tcl doc/power.md "$$points" \
	  "commit $$(git describe --always --dirty --abbrev=7)"
