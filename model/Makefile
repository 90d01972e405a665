# NEWEL model

CXX ?= g++
BUILD ?= ../build/model
DECK ?= $(abspath ../benches/channel.spice)
CXXFLAGS ?= -O2
# Kept apart from CXXFLAGS, so that setting CXXFLAGS on the command line keeps the standard and the deck
FLAGS = -std=c++17 -Wall -Wextra -pedantic -DNEWEL_CHANNEL_DECK='"$(DECK)"' $(CXXFLAGS)

SOURCES = parameters.cpp channel.cpp model.cpp
OBJECTS = $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all clean

all: $(BUILD)/libnewel_model.a $(BUILD)/newel_model $(BUILD)/newel_model_probe

$(BUILD)/%.o: %.cpp newel_model.h channel.h
	@mkdir -p $(BUILD)
	$(CXX) $(FLAGS) -c $< -o $@

$(BUILD)/libnewel_model.a: $(OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/newel_model: $(BUILD)/main.o $(BUILD)/libnewel_model.a
	$(CXX) $(FLAGS) $^ -o $@

$(BUILD)/newel_model_probe: $(BUILD)/probe.o $(BUILD)/libnewel_model.a
	$(CXX) $(FLAGS) $^ -o $@

clean:
	rm -rf $(BUILD)
