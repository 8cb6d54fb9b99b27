# txpll

PYTHON ?= python3

all: loop

# Closed transistor loop at typical
# signoff sim exits non-zero while a row of the bench is unmeasured, so the lock rows are read from its output.
loop:
	mkdir -p build
	signoff sim signoff/txpll.toml loop --corner tt | tee build/loop_tt.log
	grep -E "^row (lock_typical|power)," build/loop_tt.log

# Tuning and lock plots from fresh runs
plots:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) model/plots.py

# Unit tests, then the whole sign-off
test:
	$(PYTHON) -m pytest -v tests
	status=0; signoff run signoff/txpll.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

.PHONY: all loop plots test
