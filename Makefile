# sprigclk: eight-phase 2.8 to 3.0 GHz fractional-N bang-bang digital PLL on IHP SG13G2.
#
#   make setup      install what the project uses (pip packages; checks the EDA tools on PATH)
#   make loop       the main job: the whole loop on transistors at typical, RTL co-simulated (signoff sim)
#   make test       the project's own tests: measurement code, RTL benches, planted bug
#   make signoff    signoff run, whole, on each configuration in signoff/
#   make review     the review runs R1, R4, R5, R6 and R11 at typical (results in docs/review.md)
#   make lock-plot  docs/img/lock_tt.png from the last `make loop` run (or LOOP_RUN=folder)
#   make behav-loop the loop with every analog block behavioural (benches/behav), as first closed

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sprigclk.toml
REVIEW := benches/review.toml
CORNER ?= tt
# the loop run plotted by lock-plot: make loop's by default; the sign-off run's is
# build/signoff/sprigclk/spec/loop/$(CORNER)
LOOP_RUN ?= build/signoff/sprigclk.sim.loop/spec/loop/$(CORNER)

.PHONY: setup loop test test-meas test-rtl signoff review r1 r4 r5 r6 r11 lock-plot behav-loop clean

setup:
	sh scripts/setup.sh

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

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

r4 r11:
	$(SIGNOFF) sim $(REVIEW) dco_tune --corner $(CORNER)

r5:
	$(SIGNOFF) sim $(REVIEW) bbpd_r5 --corner $(CORNER)

r6:
	$(SIGNOFF) sim $(REVIEW) dtc --corner $(CORNER)

lock-plot:
	$(PYTHON) scripts/plot_lock.py $(LOOP_RUN)/loop_errors.csv docs/img/lock_$(CORNER).png

behav-loop:
	LOOP_BEHAV=bias,dco,divbuf,phbuf,div,dtc,bbpd,refbuf $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

clean:
	rm -rf build
