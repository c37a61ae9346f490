# sprigclk: eight-phase 2.8 to 3.0 GHz fractional-N bang-bang digital PLL on IHP SG13G2.
#
#   make setup      install what the project uses (pip packages; checks the EDA tools on PATH)
#   make loop       the main job: the closed loop at typical in its two-run form (signoff sim)
#   make loop-full  the whole loop on transistors at typical, settled and held (hours, outside CI)
#   make model-fit  the model bench at CORNER: every block measured, the parameter file, the model's figures
#   make test       the project's own tests: measurement code, RTL benches
#   make signoff    signoff run, whole, on each configuration in signoff/
#   make review     the review runs R1, R4, R5, R6 and R11 at typical (results in doc/review.md)
#   make lock-plot  doc/img/lock_tt.png from the last `make loop` run (or LOOP_RUN=folder)
#   make tune-plot  doc/img/dco_tune_tt.png from the last `make r4` and `make r11` runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sprigclk.toml
REVIEW := benches/review.toml
CORNER ?= tt
# the run plotted by lock-plot: make loop's settling run; make loop-full's is
# build/signoff/review.sim.loop_full/spec/loop_full/$(CORNER), the sign-off run's
# build/signoff/sprigclk/spec/loop/$(CORNER)
LOOP_RUN ?= build/signoff/sprigclk.sim.loop/spec/loop/$(CORNER)

.PHONY: setup loop loop-full model-fit test test-meas test-rtl signoff review r1 r4 r5 r6 r11 lock-plot tune-plot clean

setup:
	sh scripts/setup.sh

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

loop-full:
	$(SIGNOFF) sim $(REVIEW) loop_full --corner $(CORNER)

model-fit:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

test: test-meas test-rtl

test-meas:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl:
	sh tests/rtl/run.sh

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; \
	done

review: r1 r4 r5 r6 r11

r1:
	$(SIGNOFF) sim $(REVIEW) div_r1 --corner $(CORNER)

r4:
	$(SIGNOFF) sim $(REVIEW) dco_tune --corner $(CORNER)

r11:
	$(SIGNOFF) sim $(REVIEW) dco_fine --corner $(CORNER)

r5:
	$(SIGNOFF) sim $(REVIEW) bbpd_r5 --corner $(CORNER)

r6:
	$(SIGNOFF) sim $(REVIEW) dtc --corner $(CORNER)

lock-plot:
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_errors.csv doc/img/lock_$(CORNER).png

tune-plot:
	$(PYTHON) scripts/plot_tune.py build/signoff/review.sim.dco_tune/spec/dco_tune/$(CORNER)/run.log \
	  build/signoff/review.sim.dco_fine/spec/dco_fine/$(CORNER)/run.log doc/img/dco_tune_$(CORNER).png \
	  "DCO tuning at $(CORNER) (schematic): make r4 and make r11 (benches dco_tune, dco_fine)"

clean:
	rm -rf build
