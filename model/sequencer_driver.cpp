#include "sequencer_driver.hpp"
#include "logic_driver.hpp"

#include "Vrx_sequencer.h"
#include "Vrx_sequencer_rx_training_pkg.h"
#include "verilated.h"

using Package = Vrx_sequencer_rx_training_pkg;

struct SequencerDriver::Ports {
    VerilatedContext context;
    Vrx_sequencer sequencer{&context, "rx_sequencer"};
};

SequencerDriver::SequencerDriver() : ports(std::make_unique<Ports>())
{
    set_inputs(SequencerInputs{});
    ports->sequencer.clk_word = 0;
    ports->sequencer.rst_n = 1;
    ports->sequencer.eval();
}

SequencerDriver::~SequencerDriver()
{
    ports->sequencer.final();
}

// Verilated flops start at zero, so rst_n falls from high for the asynchronous reset to act.
void SequencerDriver::reset()
{
    auto& sequencer = ports->sequencer;
    sequencer.clk_word = 0;
    sequencer.rst_n = 1;
    sequencer.eval();
    sequencer.rst_n = 0;
    sequencer.eval();
    sequencer.rst_n = 1;
    sequencer.eval();
}

void SequencerDriver::set_inputs(const SequencerInputs& inputs)
{
    auto& sequencer = ports->sequencer;
    sequencer.comparators_done = inputs.comparators_done;
    sequencer.comparators_fail = inputs.comparators_fail;
    sequencer.offset_done = inputs.offset_done;
    sequencer.offset_fail = inputs.offset_fail;
    sequencer.offset_flat = inputs.offset_flat;
    sequencer.baseline_done = inputs.baseline_done;
    sequencer.baseline_in_range = inputs.baseline_in_range;
    sequencer.lms_finished = inputs.lms_finished;
    sequencer.lms_balanced = inputs.lms_balanced;
    sequencer.h0 = static_cast<uint16_t>(inputs.h0) & 0xfffu;
    sequencer.h1 = static_cast<uint16_t>(inputs.h1) & 0xfffu;
    sequencer.h2 = static_cast<uint16_t>(inputs.h2) & 0xfffu;
}

void SequencerDriver::word(const SequencerInputs& inputs)
{
    auto& sequencer = ports->sequencer;
    set_inputs(inputs);
    sequencer.eval();
    sequencer.clk_word = 1;
    sequencer.eval();
    sequencer.clk_word = 0;
    sequencer.eval();
}

SequencerOutputs SequencerDriver::outputs() const
{
    const auto& sequencer = ports->sequencer;
    return SequencerOutputs{sequencer.step & 0xf, static_cast<bool>(sequencer.lms_start),
                            static_cast<bool>(sequencer.lms_final), sequencer.gain & 7,
                            static_cast<bool>(sequencer.trained), sequencer.error & 0xf};
}

TrainingConstants SequencerDriver::constants()
{
    return TrainingConstants{Package::WORD_UI, Package::H0_TARGET, Package::TIMEOUT_SUM_UI};
}

long SequencerDriver::time_out_ui(int step)
{
    switch (step) {
    case steps::settle: return Package::SETTLE_TIMEOUT_UI;
    case steps::idle_wait: return Package::IDLE_TIMEOUT_UI;
    case steps::comparator_trim: return Package::TRIM_TIMEOUT_UI;
    case steps::ctle_trim: return Package::OFFSET_TIMEOUT_UI;
    case steps::detector_baseline: return Package::BASELINE_TIMEOUT_UI;
    case steps::gain: return Package::GAIN_TIMEOUT_UI;
    case steps::adaptation: return Package::ADAPT_TIMEOUT_UI;
    default: return -1;
    }
}
