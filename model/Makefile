# NEWEL model

CXX ?= g++
BUILD ?= ../build/model
DECK ?= $(abspath ../benches/channel.spice)
CXXFLAGS ?= -O2
CXXFLAGS += -std=c++17 -Wall -Wextra -pedantic -DNEWEL_CHANNEL_DECK='"$(DECK)"'

SOURCES = parameters.cpp channel.cpp model.cpp
OBJECTS = $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all clean

all: $(BUILD)/libnewel_model.a $(BUILD)/newel_model $(BUILD)/newel_model_probe

$(BUILD)/%.o: %.cpp newel_model.h channel.h
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/libnewel_model.a: $(OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/newel_model: $(BUILD)/main.o $(BUILD)/libnewel_model.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/newel_model_probe: $(BUILD)/probe.o $(BUILD)/libnewel_model.a
	$(CXX) $(CXXFLAGS) $^ -o $@

clean:
	rm -rf $(BUILD)
