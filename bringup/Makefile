# txpll bring-up program

CXX = g++
# libngspice and its header are installed beside the ngspice program
NGSPICE_PREFIX ?= $(shell dirname "$$(dirname "$$(command -v ngspice)")")
CXXFLAGS ?= -O2 -g
CXXFLAGS += -std=c++17 -Wall -Wextra -I$(NGSPICE_PREFIX)/include
LDFLAGS += -L$(NGSPICE_PREFIX)/lib -Wl,-rpath,$(NGSPICE_PREFIX)/lib
LDLIBS += -lngspice

all: txpll_bringup

txpll_bringup: txpll_bringup.cpp
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $< $(LDLIBS)

clean:
	rm -f txpll_bringup

.PHONY: all clean
