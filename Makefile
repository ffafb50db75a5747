# siblingphase: set-up and the project's jobs. The sign-off command `signoff` must be on PATH.
#   make loop CORNER=tt N=16   the whole transistor loop at one corner (through signoff sim)
#   make blocks CORNER=tt      every block on transistors at one corner
#   make model [CORNER=ss]     fit the phase-domain model on transistors (tt, ss and ff when no
#                              CORNER is given), write model/params/<corner>.json, compare a step
#   make r1 CORNER=tt          design review R1: 12 start phases x 3 count residuals (outside CI)
#   make wireload              blocks and loop at doubled wire loads, tt ss ff: doc/wireload.md
#   make isf CORNER=ss         the ring's impulse sensitivities and noise, every generator: doc/isf.md
#   make bringup               build the C bring-up driver (build/sib_bringup) and run it on the
#                              model at N = 16, then 18 (logs in build/bringup/)
#   make flow                  the controller through the kit's flow with the KLayout DRC deck,
#                              its timing and the gate-level cases (outside CI; build/flow)
#   make pdncheck              the power grid alone: the flow to its floorplan and the kit's DRC
#                              deck on the grid and tap cells (build/pdn_check; the layout
#                              fault's own check)
#   make datasheet             doc/datasheet.md from the record of a sign-off run (doc/records/signoff)
#   make test                  unit tests, the logic bench, then signoff run (minutes: start it
#                              in the background)
# The Python benches and checks run as modules from this folder (python3 -m benches.sib_bench
# loop); pytest finds the root through pytest.ini.
CORNER ?= tt
N      ?= 16
PY     ?= python3
CONFIG := signoff/siblingphase.toml
STAMP  := build/.deps

.PHONY: deps loop blocks r1 test pytest logic signoff isf model bringup wireload datasheet flow pdncheck clean

MODEL_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt ss ff)

$(STAMP): requirements.txt
	$(PY) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@mkdir -p build && touch $@

deps: $(STAMP)

loop: $(STAMP)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at ratio=$(N)

blocks: $(STAMP)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

r1: $(STAMP)
	SIGNOFF_CORNER=$(CORNER) SIB_RATIO=$(N) SIB_JOBS=3 $(PY) -m benches.sib_bench r1

pytest: $(STAMP)
	$(PY) -m pytest -q tests

wireload: $(STAMP)
	$(PY) -m benches.wireload

isf: $(STAMP)
	SIGNOFF_CORNER=$(CORNER) $(PY) -m benches.isf

model: $(STAMP)
	$(PY) -m benches.fit $(MODEL_CORNERS)

logic: $(STAMP)
	$(PY) -m tests.logic.run_logic

flow: $(STAMP)
	$(PY) -m benches.flow_bench --deck

pdncheck:
	bash flow/pdn_check.sh build/pdn_check

signoff: $(STAMP)
	signoff run $(CONFIG)

test: pytest logic signoff

# The bring-up driver: C99, warnings on, no machine-specific code generation
BRINGUP_CFLAGS := -std=c99 -O2 -Wall -Wextra -pedantic
build/sib_bringup: driver/sib_bringup.c driver/sib_shim.c driver/sib_shim.h
	@mkdir -p build
	cc $(BRINGUP_CFLAGS) -o $@ driver/sib_bringup.c driver/sib_shim.c

bringup: build/sib_bringup $(STAMP)
	./build/sib_bringup --ratio 16
	./build/sib_bringup --ratio 18

datasheet:
	$(PY) -m benches.datasheet

clean:
	rm -rf build
