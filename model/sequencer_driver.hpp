#pragma once

#include <memory>

// done and status inputs of rx_sequencer, estimates in 0.25 mV
struct SequencerInputs {
    bool comparators_done = false;
    bool comparators_fail = false;
    bool offset_done = false;
    bool offset_fail = false;
    bool offset_flat = false;
    bool baseline_done = false;
    bool baseline_in_range = true;
    bool lms_finished = false;
    bool lms_balanced = true;
    int h0 = 0;
    int h1 = 0;
    int h2 = 0;
};

struct SequencerOutputs {
    int step;
    bool lms_start;
    bool lms_final;
    int gain;
    bool trained;
    int error;
};

// constants of rx_training_pkg, read from the Verilated package
struct TrainingConstants {
    long word_ui;
    long h0_target;
    long timeout_sum_ui;
};

// Verilated rx_sequencer on its own, clocked a word at a time
class SequencerDriver {
public:
    SequencerDriver();
    ~SequencerDriver();
    SequencerDriver(const SequencerDriver&) = delete;
    SequencerDriver& operator=(const SequencerDriver&) = delete;

    void reset();

    // inputs set with clk_word low, then one rising and one falling edge
    void word(const SequencerInputs& inputs);

    SequencerOutputs outputs() const;

    static TrainingConstants constants();

    // time-out of a step in UI, or -1 for a step without one
    static long time_out_ui(int step);

private:
    void set_inputs(const SequencerInputs& inputs);

    struct Ports;
    std::unique_ptr<Ports> ports;
};
