# sprigclk: eight-phase 2.8 to 3.0 GHz fractional-N bang-bang digital PLL on IHP SG13G2.
#
#   make setup      install what the project uses (pip packages; checks the EDA tools on PATH)
#   make loop       the main job: the closed loop at typical in its two-run form (signoff sim)
#   make loop-full  the whole loop on transistors at typical, settled and held (hours, outside CI)
#   make agreement-planted  the loop bench at tt on a copy with the model's kick halved (outside CI)
#   make model-fit  the model bench at CORNER: every block measured, the parameter file, the model's figures
#   make noise-plot doc/img/phase_noise_tt.png: output phase noise by source from the model (REVIEW_PARAMS)
#   make test       the project's own tests: measurement code, RTL benches, the loop model's tests
#   make model      the C++ loop model around the Verilated logic (build/model/sprigmodel, logicbench)
#   make logic      the logic's sign-off bench at typical: logicbench and the reset test (signoff sim)
#   make model-bench  reference cycles the model simulates a second (MODEL_PARAMS=file)
#   make model-r3   the model's locked runs at three DCO noise levels, calibration on and off
#   make signoff    signoff run, whole, on each configuration in signoff/
#   make review     the review runs R1, R4, R5, L3, R6 and R11 at typical (results in doc/design_review.rst)
#   make stress     every block's largest HBT Vce at ff_cold with vddh 2.625 V and 125 C (signoff sim)
#   make power      every block's power from its own supplies at CORNER, the lanes apart (signoff sim)
#   make crossings  each block's shortest bench at the corners between the sign-off ones (doc/crossings.md)
#   make r2 r7 r9 s1 s2 s3 s4 l1  the review runs of the logic and the model (REVIEW_PARAMS=file)
#   make lock-plot  doc/img/lock_tt.png from the last `make loop` run (or LOOP_RUN=folder)
#   make tune-plot  doc/img/dco_tune_tt.png from the last `make r4` and `make r11` runs
#   make noise      the noise figures of bench model on their own (benches/model_noise.py)
#   make dco-noise-plot  doc/img/dco_noise_tt.png: the DCO's phase noise by source from the last `make noise`

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sprigclk.toml
REVIEW := benches/review.toml
CORNER ?= tt
# the run plotted by lock-plot: make loop's settling run; make loop-full's is
# build/signoff/review.sim.loop_full/spec/loop_full/$(CORNER), the sign-off run's
# build/signoff/sprigclk/spec/loop/$(CORNER)
LOOP_RUN ?= build/signoff/sprigclk.sim.loop/spec/loop/$(CORNER)

.PHONY: setup loop loop-full agreement-planted logic model-fit noise-plot test test-meas test-rtl test-model model model-bench model-r3 signoff review r1 r4 r5 l3 r6 r11 r2 r7 r9 s1 s2 s3 s4 l1 dco-noise-plot noise stress power crossings lock-plot tune-plot clean

setup:
	sh scripts/setup.sh

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-full:
	$(SIGNOFF) sim $(REVIEW) loop_full --corner $(CORNER)

# tests/faults/model_half_kick.patch on a copy of the tracked files: the loop bench at tt there must print
# agreement_pct above 20. signoff's own verdict on the copy is not the test, so its exit is not taken
PLANTED := build/planted
PLANTED_RUN := $(PLANTED)/build/signoff/planted_tt

agreement-planted:
	rm -rf $(PLANTED) && mkdir -p $(PLANTED)
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C $(PLANTED)
	cd $(PLANTED) && patch -p1 < tests/faults/model_half_kick.patch && $(MAKE) model
	-cd $(PLANTED) && $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/signoff/planted_tt
	@pct=$$(sed -n 's/^agreement_pct = //p' $(PLANTED_RUN)/spec/loop/tt/command.log 2>/dev/null); \
	  echo "planted: agreement_pct = $${pct:-missing}"; \
	  awk -v pct="$$pct" 'BEGIN { exit !(pct != "" && pct + 0 > 20) }'

logic: model
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

model-fit: model
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# the three groups side by side
test:
	$(MAKE) -j3 test-meas test-rtl test-model

test-meas:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl:
	sh tests/rtl/run.sh

# the loop model: Verilator 5 on rtl/, the model's sources, no -march
CXX ?= g++
CXXFLAGS_MODEL := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator
VROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
MODEL_DIR ?= build/model
RTL_SRC ?= $(wildcard rtl/*.sv)
MODEL_PARAMS ?= tests/cases/model_nominal.json
MODEL_SRC := $(filter-out model/main.cpp model/logicbench.cpp,$(wildcard model/*.cpp))
MODEL_HDR := $(wildcard model/*.h)
TEST_SRC := model/spectrum.cpp model/linear.cpp model/params.cpp model/dco.cpp \
  model/divider.cpp model/noise.cpp model/tone.cpp
CORE_BUS := $(shell grep -q pclk $(filter %/sprig_core.sv,$(RTL_SRC)) && echo -DSPRIG_APB)

model: $(MODEL_DIR)/sprigmodel $(MODEL_DIR)/logicbench

$(MODEL_DIR)/vl/libVsprig_core.a: $(RTL_SRC)
	rm -rf $(MODEL_DIR)/vl && mkdir -p $(MODEL_DIR)
	$(VERILATOR) --cc --build -O3 --x-assign fast --x-initial fast --public-flat-rw -Wno-fatal \
	  --top-module sprig_core -Mdir $(MODEL_DIR)/vl -CFLAGS -O2 $(RTL_SRC) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { tail -20 $(MODEL_DIR)/verilator.log; exit 1; }

$(MODEL_DIR)/sprigmodel: $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_SRC) model/main.cpp $(MODEL_HDR)
	$(CXX) $(CXXFLAGS_MODEL) $(CORE_BUS) -I$(MODEL_DIR)/vl -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
	  $(MODEL_SRC) model/main.cpp $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_DIR)/vl/libverilated.a \
	  -lpthread -o $@

$(MODEL_DIR)/logicbench: $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_SRC) model/logicbench.cpp $(MODEL_HDR)
	$(CXX) $(CXXFLAGS_MODEL) $(CORE_BUS) -I$(MODEL_DIR)/vl -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
	  $(MODEL_SRC) model/logicbench.cpp $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_DIR)/vl/libverilated.a \
	  -lpthread -o $@

$(MODEL_DIR)/test_model: $(TEST_SRC) tests/model/test_model.cpp $(MODEL_HDR) tests/model/check.h
	@mkdir -p $(MODEL_DIR)
	$(CXX) $(CXXFLAGS_MODEL) -Imodel $(TEST_SRC) tests/model/test_model.cpp -o $@

$(MODEL_DIR)/test_loop: $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_SRC) tests/model/test_loop.cpp $(MODEL_HDR) tests/model/check.h
	$(CXX) $(CXXFLAGS_MODEL) $(CORE_BUS) -Imodel -I$(MODEL_DIR)/vl -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd \
	  $(MODEL_SRC) tests/model/test_loop.cpp $(MODEL_DIR)/vl/libVsprig_core.a $(MODEL_DIR)/vl/libverilated.a \
	  -lpthread -o $@

model-bench: $(MODEL_DIR)/sprigmodel
	$(MODEL_DIR)/sprigmodel --rate $(MODEL_PARAMS)

# review R3: the locked runs at three DCO noise levels, with and without the loop-gain calibration
model-r3: $(MODEL_DIR)/sprigmodel
	@for level in -100 -92 -85; do for cal in "" --no-cal; do \
	  $(MODEL_DIR)/sprigmodel --locked-only --l1mhz $$level $$cal $(MODEL_PARAMS) \
	    | grep -E '^(note: model|sigma_t_ps|bandwidth_mhz|jitter_ps|fine_step_ratio|sdf_growth_pi) ' || exit 1; \
	done; done

# review runs of the logic and the model (doc/design_review.rst); REVIEW_PARAMS is a parameter file of
# bench model
REVIEW_PARAMS ?= tests/cases/model_tt.json

r2: model
	sh tests/rtl/run.sh tb_freq_count tb_sprig_core
	$(MODEL_DIR)/logicbench $(REVIEW_PARAMS) --only cold

r7: model
	$(MODEL_DIR)/sprigmodel $(REVIEW_PARAMS) | grep -E '^(note: model|spur|spur_dbc)'

r9: model
	$(MODEL_DIR)/logicbench $(REVIEW_PARAMS) --only relock

s1: model
	$(CC) -O2 benches/lol_rate.c -lm -o $(MODEL_DIR)/lol_rate
	$(MODEL_DIR)/lol_rate 1e9
	$(MODEL_DIR)/logicbench $(REVIEW_PARAMS) --only alarms

s2:
	sh tests/rtl/run.sh tb_dtc_loop

s3: model
	sh tests/rtl/run.sh tb_sprig_core
	$(MODEL_DIR)/sprigmodel --locked-only $(REVIEW_PARAMS) | grep -E '^(note: model|word|bandwidth_mhz)'

s4:
	sh tests/rtl/run.sh tb_sprig_core
	$(SIGNOFF) sim $(REVIEW) div_timing --corner $(CORNER)

l1:
	sh tests/rtl/run.sh tb_sprig_core

test-model: $(MODEL_DIR)/test_model $(MODEL_DIR)/test_loop $(MODEL_DIR)/sprigmodel $(MODEL_DIR)/logicbench
	$(MODEL_DIR)/test_model .
	$(MODEL_DIR)/test_loop .
	sh tests/model/run.sh

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; \
	done

review: r1 r4 r5 l3 r6 r11

r1:
	$(SIGNOFF) sim $(REVIEW) div_r1 --corner $(CORNER)

r4:
	$(SIGNOFF) sim $(REVIEW) dco_tune --corner $(CORNER)

r11:
	$(SIGNOFF) sim $(REVIEW) dco_fine --corner $(CORNER)

r5:
	$(SIGNOFF) sim $(REVIEW) bbpd_r5 --corner $(CORNER)

l3:
	$(SIGNOFF) sim $(REVIEW) bbpd_lead --corner $(CORNER)

r6:
	$(SIGNOFF) sim $(REVIEW) dtc --corner $(CORNER)

noise:
	$(SIGNOFF) sim $(REVIEW) noise --corner $(CORNER)

stress:
	$(SIGNOFF) sim $(REVIEW) stress --corner ff_cold --at temp=125 --at vddh=2.625

power:
	$(SIGNOFF) sim $(REVIEW) power --corner $(CORNER)

# 42 runs, two at a time, each on one core (hours, outside CI)
crossings:
	$(PYTHON) benches/crossings.py --jobs 2

noise-plot: $(MODEL_DIR)/sprigmodel
	$(MODEL_DIR)/sprigmodel --sources $(REVIEW_PARAMS) > $(MODEL_DIR)/sources.txt
	$(PYTHON) scripts/plot_noise.py $(MODEL_DIR)/sources.txt doc/img/phase_noise_tt.png

NOISE_RUN ?= build/signoff/review.sim.noise/spec/noise/$(CORNER)

dco-noise-plot:
	$(PYTHON) scripts/plot_dco_noise.py $(NOISE_RUN)/noise_details.json doc/img/dco_noise_$(CORNER).png \
	  "DCO phase noise by source at $(CORNER) (schematic, an estimate): make noise (bench noise)"

lock-plot:
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_errors.csv doc/img/lock_$(CORNER).png

tune-plot:
	$(PYTHON) scripts/plot_tune.py build/signoff/review.sim.dco_tune/spec/dco_tune/$(CORNER)/run.log \
	  build/signoff/review.sim.dco_fine/spec/dco_fine/$(CORNER)/run.log doc/img/dco_tune_$(CORNER).png \
	  "DCO tuning at $(CORNER) (schematic): make r4 and make r11 (benches dco_tune, dco_fine)"

clean:
	rm -rf build
