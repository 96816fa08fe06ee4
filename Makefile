PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: review common-mode loop-crossings all netlist layout extracted layout-png schematics test chain crossings mismatch idle-draw clean

all: netlist

netlist: $(NETLISTS) build/clkgen/clkgen.so

# clkgen for ngspice's d_cosim, verilated by ngspice's vlnggen script
# Icarus serves one analysis per ngspice process, and most benches run several. vlnggen leaves its objects
# but links no library with ngspice 45, so the library is linked here.
build/clkgen/clkgen.so: verilog/clkgen_cosim.sv verilog/clkgen.sv
	@rm -rf build/clkgen && mkdir -p build/clkgen
	cd build/clkgen && ngspice vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1 < /dev/null
	@test -s build/clkgen/_obj_dir/Vlng__ALL.a || { tail -20 build/clkgen/vlnggen.log; echo "clkgen was not verilated"; exit 1; }
	cd build/clkgen/_obj_dir && g++ -shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a -pthread -o ../clkgen.so

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# the drawn core: the kit's devices from Magic's own generators, wired by the script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/fe_core.gds

build/layout/fe_core.gds: layout/fe_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fe_core.tcl > build/layout/fe_core.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/fe_core.log; echo "no layout for fe_core"; exit 1; }

# the core's extraction with each transistor's fingers merged, which the chain benches simulate
extracted: build/extracted/fe_core_nf.spice

build/extracted/fe_core_nf.spice: build/layout/fe_core.gds layout/merge_fingers.py
	signoff extract signoff/fe_core.toml fe_core
	python3 layout/merge_fingers.py build/extracted/fe_core.spice $@ build/xschem/fe_core.spice

# the committed picture of the core, redrawn from the build
layout-png: build/layout/fe_core.gds
	$(PYTHON_EXE) layout/fe_core_png.py $< doc/fe_core-layout.png

# gmc, gmc4, fcm and fc_out are typed out by scripts, which are the sources to edit
schematics:
	python3 xschem/gen/gen_gmc.py xschem/gmc.sch
	python3 xschem/gen/gen_gmc.py xschem/gmc4.sch '{"M": 4}'
	python3 xschem/gen/gen_fcm.py xschem/fcm.sch
	python3 xschem/gen/gen_fc_out.py xschem/fc_out.sch

# python packages from the pinned list, and the tools that each job calls
PIP := python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
CHAIN_TOOLS := xschem ngspice verilator g++ magic signoff
TEST_TOOLS := python3

define need_tools
	@for tool in $(1); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not installed, and make $@ needs it"; exit 1; }; \
	done
endef

.PHONY: python-packages
python-packages:
	$(call need_tools,python3)
	@$(PIP) || { echo "error: pip could not install requirements.txt"; exit 1; }

test: python-packages
	$(call need_tools,$(TEST_TOOLS))
	python3 -m pytest -q tests

# main job: the nominal chain at tt (gain, gain loss, offset, supply current, noise); the mismatch runs are in CI
# and in make mismatch and make idle-draw
chain: python-packages
	$(call need_tools,$(CHAIN_TOOLS))
	$(MAKE) --no-print-directory netlist extracted
	@echo "step at tt: two chain transients of 1.3 ms (75 kOhm and 0 Ohm sources), about 6 CPU-minutes"
	signoff sim signoff/hodrel.toml step --corner tt --out build/chain/step
	@echo "idle at tt: one chain transient of 1.6 ms, nominal only, about 4 CPU-minutes"
	signoff sim signoff/hodrel.toml idle --corner tt --samples 0 --out build/chain/idle
	@echo "noise at tt: .noise of the first stage with static choppers, well under a minute"
	signoff sim signoff/hodrel.toml noise --corner tt --out build/chain/noise

# runs too long for CI, recorded in doc/records

# both buffer loops of the drawn core, from the thermopile models and from 0 ohm sources, at the hot crossings
loop-crossings: netlist layout
	@mkdir -p doc/records
	{ echo "written by make loop-crossings at commit $$(git rev-parse --short HEAD): core_loops at ff, 1.71 V, 85 C and"; \
	  echo "at tt, 1.89 V, 85 C (buf_pm_deg from the thermopile models, buf0_pm_deg from 0 Ohm sources)"; \
	  signoff sim signoff/fe_core.toml core_loops --corner ff_hot --at vdd=1.71 --out build/loop-crossings/ff_low; \
	  signoff sim signoff/fe_core.toml core_loops --corner tt --at vdd=1.89 --at temp=85 --out build/loop-crossings/tt_hot; \
	} 2>&1 | tee doc/records/loop-crossings.txt

BLOCKS := blk_iref blk_clkgen blk_nonov blk_chop blk_gmc blk_filt blk_fe blk_fbgm blk_fcout blk_fcrestart

crossings: netlist extracted
	@mkdir -p doc/records
	{ echo "written by make crossings at commit $$(git rev-parse --short HEAD): block benches at ss, 1.71 V, 85 C"; \
	  echo "(ss_hot) and ff, 1.71 V, -40 C (ff_cold), each block at the chain's own bias"; \
	  signoff sim signoff/hodrel.toml $(BLOCKS) --corner ss_cold --at temp=85 --out build/crossings/ss_hot; \
	  signoff sim signoff/hodrel.toml $(BLOCKS) --corner ff_hot --at vdd=1.71 --at temp=-40 --out build/crossings/ff_cold; \
	} 2>&1 | tee doc/records/crossings.txt

mismatch: netlist extracted
	@mkdir -p doc/records
	{ echo "written by make mismatch at commit $$(git rev-parse --short HEAD): step on 10 mismatch seeds at tt and ss_cold"; \
	  signoff sim records/mismatch.toml step --corner tt,ss_cold --samples 10 --out build/mismatch; \
	  echo "gain of each run:"; \
	  for run in build/mismatch/spec/step/*/; do \
	    echo "$$(basename $$run) $$(grep -h '^gain = ' $$run/post.log 2>/dev/null || echo 'no value')"; \
	  done; \
	} 2>&1 | tee doc/records/mismatch.txt

# idle on a second draw of mismatch samples, which CI never runs, so that no plateau is sized on CI's own seeds
IDLE_DRAW_SEED := 20261225

idle-draw: netlist extracted
	@mkdir -p doc/records
	{ echo "written by make idle-draw at commit $$(git rev-parse --short HEAD): idle on 10 mismatch samples at tt and"; \
	  echo "ss_cold drawn with seed $(IDLE_DRAW_SEED), which CI does not use"; \
	  signoff sim signoff/hodrel.toml idle --corner tt,ss_cold --samples 10 --seed $(IDLE_DRAW_SEED) --out build/idle-draw; \
	  echo "figures of each run:"; \
	  for run in build/idle-draw/spec/idle/*/; do \
	    echo "$$(basename $$run) $$(grep -hE '^(offset_uv|ripple_mv|stage1_offset_uv) = ' $$run/post.log 2>/dev/null | tr '\n' ' ' || true)"; \
	    grep -h 'hodrel_meas' $$run/post.log 2>/dev/null || true; \
	  done; \
	} 2>&1 | tee doc/records/idle-draw.txt

# review runs of the design review, one log each, gathered into doc/records/review.txt (make -j3 review)
REVIEW_RUNS := class_a step_cap boost_cap

# idle with 2 mV more threshold on the p-side class-a device, typed out from idle itself so the two cannot drift
build/review/idle_class_a.sp: benches/idle.sp | build/review
	sed 's/^tran /alter @m.xdut.xcore.xcfia.xfc.xmop.msky130_fd_pr__pfet_01v8_lvt[delvto] = 2m\n\ntran /' $< > $@
	@grep -q delvto $@ || { echo "no tran line in $<"; exit 1; }

build/review/class_a.txt: build/review/idle_class_a.sp netlist extracted
	signoff sim records/review.toml idle_class_a --corner tt --schematic --out build/review/class_a > $@ 2>&1

# step with the thermopile common mode at 0.80 V and 0.90 V instead of 0.85 V, typed out from step and its drive
build/review/drive_cm%.spice: benches/parts/drive.spice | build/review
	sed 's/^vcmi cmi 0 dc 0.85 pwl(0 0 10u 0.85)$$/vcmi cmi 0 dc 0.$* pwl(0 0 10u 0.$*)/' $< > $@
	@grep -q '^vcmi cmi 0 dc 0.$* ' $@ || { echo "no vcmi line in $<"; exit 1; }

.SECONDARY: build/review/drive_cm80.spice build/review/drive_cm90.spice

build/review/step_cm%.sp: benches/step.sp build/review/drive_cm%.spice
	sed 's|^.include $$ROOT/benches/parts/drive.spice$$|.include $$ROOT/build/review/drive_cm$*.spice|' $< > $@
	@grep -q 'drive_cm$*' $@ || { echo "no drive include in $<"; exit 1; }

build/review/step_cm%.txt: build/review/step_cm%.sp netlist extracted
	signoff sim records/review.toml step_cm$* --corner tt --out build/review/step_cm$* > $@ 2>&1

# the gain against the thermopile common mode (make -j2 common-mode)
common-mode: build/review/step_cm80.txt build/review/step_cm90.txt
	@mkdir -p doc/records
	{ echo "written by make common-mode at commit $$(git rev-parse --short HEAD): step at tt with the thermopile common"; \
	  echo "mode at 0.80 V and 0.90 V, against 0.85 V in the step bench"; \
	  cat $^; } > doc/records/common-mode.txt
	cat doc/records/common-mode.txt

build/review/step_cap.txt: netlist extracted | build/review
	signoff sim records/review.toml step --corner ss_cold_cap_low,ff_hot_cap_high --out build/review/step_cap > $@ 2>&1

build/review/boost_cap.txt: netlist extracted | build/review
	signoff sim records/review.toml boost --corner ss_cold_cap_low,ff_hot_cap_high --out build/review/boost_cap > $@ 2>&1

build/review:
	mkdir -p $@

review: $(patsubst %,build/review/%.txt,$(REVIEW_RUNS))
	@mkdir -p doc/records
	{ echo "written by make review at commit $$(git rev-parse --short HEAD): idle with 2 mV forced into the class-A"; \
	  echo "stage at tt, step and boost with the capacitor and resistor corners against the transistor corner"; \
	  cat $^; } > doc/records/review.txt
	cat doc/records/review.txt

clean:
	rm -rf build
