# txpll

PYTHON ?= python3
CORNER ?= tt

all: loop

# Closed loop at typical, the two runs of the sign-off
# signoff sim exits non-zero while a row of the bench is unmeasured, so the lock rows are read from its output.
loop:
	mkdir -p build
	signoff sim signoff/txpll.toml loop --corner tt | tee build/loop_tt.log
	grep -E "^row (lock_typical|power)," build/loop_tt.log

# Whole transistor loop for 1.0 us at one corner, outside CI (about 25 CPU minutes)
loop-full:
	mkdir -p build
	signoff sim signoff/txpll.toml loop --corner $(CORNER) -D loop_run=full | tee build/loop_full_$(CORNER).log
	grep -E "^row (lock_typical|lock_corners|power)," build/loop_full_$(CORNER).log

# Tuning and lock plots from fresh runs
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) model/plots.py

# Unit tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -v tests
	status=0; signoff run signoff/txpll.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

.PHONY: all loop loop-full plots test
