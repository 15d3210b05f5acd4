# Beglif: make targets. `make check` is the test command of the project (and of .ci/run).
# Each target says what it runs; a target whose part is not built yet fails and says so.
SHELL := /bin/bash
PY ?= python3
# KLayout's Python module with the kit's PCells: the interpreter of $PYTHON_EXE where it is set
PYKL ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim check test signoff ageing ageing-bound layout extracted layout-plot datasheet crossings
.PHONY: ota-mismatch mc psrr-mc psrr-window offset-mc thd-2vpp cascade-corners clean

# the main job: the filter's response at typical, with its plot (schematic, transistors)
sim: extracted
	signoff sim signoff/beglif.toml response --corner tt
	$(PY) -m doc.plot_response build/signoff/beglif.sim.response/spec/response/tt

test:
	$(PY) -m pytest -q tests

# pytest, the layout from source and its own rule script, then signoff run on every configuration, then the
# datasheet from those runs into build/datasheet/ (the committed one is `make datasheet`'s). The filter and the
# cascade run side by side, each with its share of the 8 cores (SIDE_JOBS); each log is printed once both have
# ended, and either one's failure fails the check. The other configurations follow, one at a time.
SIDE := signoff/beglif.toml signoff/beglif4.toml
SIDE_JOBS := 5 3
check: test extracted
	$(PY) layout/rules.py build/layout/ota.gds
	@mkdir -p build/check; set -- $(SIDE_JOBS); pids=""; \
	for c in $(SIDE); do n=$$(basename $$c .toml); \
	  signoff run $$c -j $$1 > build/check/$$n.log 2>&1 & pids="$$pids $$!"; shift; done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(SIDE); do echo "== signoff run $$c"; cat build/check/$$(basename $$c .toml).log; done; \
	exit $$rc
	@set -e; for c in $(filter-out $(SIDE),$(CONFIGS)); do echo "== signoff run $$c"; signoff run $$c; done
	$(PY) -m doc.datasheet --out build/datasheet/datasheet.md --plots build/datasheet/plots

# the ageing flow at ss_hot (stress at tt, 3.6 V, 125 C), then the table of the top ten shifts and its PNG
ageing: extracted
	signoff sim signoff/beglif.toml ageing --corner ss_hot
	$(PY) -m benches.ageing_plot build/signoff/beglif.sim.ageing/spec/ageing/ss_hot

# bounds on the aged drift at ss_hot: the ageing bench, then its tone run with 50 mV on every MOS, on the OTAs
# only, and with the law at gamma_G = 1/V, beside the floor of half the maximum step (about 50
# CPU-minutes, 2 ngspice at a time; runs under build/ageing_bound/, the record in doc/ageing_bound.md)
ageing-bound: extracted
	signoff sim signoff/beglif.toml ageing --corner ss_hot
	$(PY) -m benches.ageing_bound build/signoff/beglif.sim.ageing/spec/ageing/ss_hot build/ageing_bound

# the OTA drawn from the kit's PCells (build/layout/ota.gds), and its picture doc/plots/ota_layout.png
layout:
	$(PYKL) layout/ota.py build/layout/ota.gds

# Magic's extraction of the drawn OTA (signoff extract), then its parallel fingers merged into one instance
# each (layout/merge_fingers.py): the netlist every configuration simulates (`extracted` in signoff/*.toml).
# Fails when two halves of a matched pair differ by more than 2 % in drain area or wiring capacitance
# (layout/balance.py, on Magic's netlist).
extracted: layout
	signoff extract layout/extract.toml ota
	$(PY) layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_fingers.spice
	$(PY) layout/balance.py build/extracted/ota.spice

layout-plot: layout
	$(PY) doc/plot_layout.py build/layout/ota.gds doc/plots/ota_layout.png

# doc/datasheet.md and its plots (response over corners, noise density, supply rejection, the cascade's
# response) from the last `signoff run` of signoff/beglif.toml and signoff/beglif4.toml (build/signoff/beglif
# and build/signoff/beglif4, as `make check` leaves them) and the model; seconds
datasheet:
	$(PY) -m doc.datasheet

# each block's shortest bench at the crossings of the specification's ranges, outside CI (about 9 CPU-minutes,
# 2 ngspice at a time); runs under build/crossings/, the table in build/crossings/table.md (doc/crossings.md)
crossings: extracted
	$(PY) -m benches.crossings

# the OTA's supply error under mismatch device by device at every corner (benches/ota_mismatch.py, one
# device's draw at a time, the schematic; under a CPU-minute, 2 ngspice at a time): doc/ota_mismatch.md
ota-mismatch:
	$(PY) -m benches.ota_mismatch --record doc/ota_mismatch.md

# the fixed-seed mismatch run at tt, outside CI: start-up and response for the nominal models and each of
# MC_SAMPLES seeds, 2 ngspice at a time (about 110 CPU-minutes for 5 seeds, 55 minutes); the table in
# build/mc/table.md (doc/mc.md): each seed's start-up to the nominal and to its own final value, its own
# final value less its output offset, and the offsets' mean and sigma. A figure outside its row is
# recorded; a run that is missing or printed no figures fails the target.
MC_SAMPLES ?= 5
MC_BENCHES ?= startup response
mc: extracted
	-signoff sim signoff/beglif.toml $(MC_BENCHES) --corner tt --samples $(MC_SAMPLES) -j 2 --out build/mc
	$(PY) -m benches.mc build/mc --samples $(MC_SAMPLES) --benches "$(MC_BENCHES)"

# the psrr bench at ss_cold on ten seeds that are not the check's (--seed 2: seeds 20001 to 20010), outside
# CI, 2 ngspice at a time (about 70 CPU-minutes, 36 minutes); each seed's supply rejection, their mean and
# sigma and how many meet 45 and 60 dB in build/psrr_mc/table.md (doc/mc.md). A seed that misses stays in it.
psrr-mc: extracted
	-signoff sim signoff/beglif.toml psrr --corner ss_cold --samples 10 --seed 2 -j 2 --out build/psrr_mc
	$(PY) -m benches.mc build/psrr_mc --samples 10 --benches psrr --corner ss_cold --seed 2

# the psrr deck run to 255 us at the check's four corners and two seeds, outside CI, 4 ngspice at a time (about
# 140 CPU-minutes, 40 minutes): the bench's reading over one whole ripple period from 35 us against two whole
# periods from 55 us, each run's figures in build/psrr_window/table.md (doc/psrr_window.md). A reading more
# than 0.3 dB off is recorded; a run that is missing or unreadable fails the target.
psrr-window: extracted
	-signoff sim benches/records.toml psrr_long --corner tt,ss_hot,ss_cold,ff_cold --samples 2 -j 4 --out build/psrr_window
	$(PY) -m benches.psrr_window build/psrr_window

# the output offset with the input at VCM at tt and at ss_cold on ten seeds that are not the check's (--seed 2:
# seeds 20001 to 20010), outside CI, 2 ngspice at a time (20 runs of 50 cycles, about 86 CPU-minutes, 43
# minutes): `signoff sim benches/records.toml offset` (no configuration in signoff/ holds the bench). Each seed's
# output offset, each OTA's input-referred offset, OTA1's share of the output offset and the rest, with their
# mean, sigma and 3 sigma, in build/offset_mc/CORNER/table.md (doc/mc.md). A run that is missing or printed no
# figures fails the target.
OFFSET_CORNERS := tt ss_cold
offset-mc: extracted
	-signoff sim benches/records.toml offset --corner tt --samples 10 --seed 2 -j 2 --out build/offset_mc/tt
	-signoff sim benches/records.toml offset --corner ss_cold --samples 10 --seed 2 -j 2 --out build/offset_mc/ss_cold
	@st=0; for c in $(OFFSET_CORNERS); do \
	  $(PY) -m benches.mc build/offset_mc/$$c --samples 10 --benches offset --corner $$c --seed 2 || st=1; \
	done; exit $$st

# the thd deck with a 2 Vpp differential tone (amp=1), the datasheet's headroom, once at tt outside CI
# (an estimated 10 CPU-minutes, one ngspice): the script runs `signoff sim benches/records.toml
# thd_2vpp --corner tt -j 1 --out build/thd_2vpp` (no configuration in signoff/ holds the bench) and records
# THD, gain at 10 kHz, V1's and the output's peak swing a side and the CPU time in doc/thd_2vpp.md. A THD
# above -60 dB is recorded; a run that fails or prints no figures is recorded too, and fails the target.
thd-2vpp: extracted
	$(PY) -m benches.thd_2vpp build/thd_2vpp doc/thd_2vpp.md

# the cascade's transistor rows at every corner, outside CI: the step, tone20k, tone100k and thd benches of
# signoff/beglif4.toml on the nominal models and its psrr bench on mismatch seeds 1 and 2 (--samples 2), at tt,
# ss_hot, ss_cold and ff_cold. The five signoff sims run side by side, nine ngspice in all (the step bench runs
# its two records side by side, so -j 1): 28 ngspice runs of 100 to 150 cycles. On 55e4b3e it took 8.5
# CPU-hours and 76 minutes on 8 cores, the psrr bench's eight runs the longest. Each bench's runs go under
# build/cascade/BENCH, its time in build/cascade/BENCH.time;
# benches/cascade_corners.py writes doc/cascade.md. A figure outside its row is recorded; a run that is missing
# or printed no figures fails the target.
.PHONY: cascade-corners
CASCADE_CORNERS := tt,ss_hot,ss_cold,ff_cold
CASCADE_RUNS := step:1 tone20k:1 tone100k:1 thd:2 psrr:3
cascade-corners: extracted
	rm -rf build/cascade; mkdir -p build/cascade
	for r in $(CASCADE_RUNS); do b=$${r%:*}; j=$${r#*:}; s=$$( [ $$b = psrr ] && echo "--samples 2"); \
	  /usr/bin/time -f "%e %U %S" -o build/cascade/$$b.time signoff sim signoff/beglif4.toml $$b \
	    --corner $(CASCADE_CORNERS) $$s -j $$j --out build/cascade/$$b > build/cascade/$$b.log 2>&1 & done; wait
	$(PY) -m benches.cascade_corners build/cascade doc/cascade.md

clean:
	rm -rf build spec
