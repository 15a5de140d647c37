#include "coverage.hpp"
#include "prbs.hpp"
#include "text_input.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

int ripple_period_ui(double period, double ui)
{
    if (!(period > 0) || !(ui > 0))
        throw InputError("the ripple period and the UI must be positive");
    double count = period / ui;
    if (std::fabs(count - std::round(count)) > 1e-6 || std::round(count) < 1)
        throw InputError("the ripple period of " + std::to_string(period / picosecond) +
                         " ps is not a whole number of UI");
    return static_cast<int>(std::lround(count));
}

Cursors slope_cursors(const Pulse& pulse, double tau, double ui, double step)
{
    Cursors late = cursors_of(pulse, tau + step, ui);
    Cursors early = cursors_of(pulse, tau - step, ui);
    Cursors slopes{std::min(late.first, early.first), {}};
    int last = std::max(late.first + static_cast<int>(late.value.size()),
                        early.first + static_cast<int>(early.value.size()));
    for (int j = slopes.first; j < last; ++j)
        slopes.value.push_back((late.at(j) - early.at(j)) / (2 * step));
    return slopes;
}

namespace {

const std::vector<int>& reference_symbols()
{
    static const std::vector<int> symbols = [] {
        std::vector<int> result;
        for (uint8_t bit : prbs7_bits(coverage_reference_state, prbs_period))
            result.push_back(symbol_of(bit));
        return result;
    }();
    return symbols;
}

int wrap(long value, int period) { return static_cast<int>(((value % period) + period) % period); }

double periodic_level(const Cursors& cursors, int pattern)
{
    const std::vector<int>& symbols = reference_symbols();
    double y = 0;
    for (std::size_t i = 0; i < cursors.value.size(); ++i) {
        long k = pattern - (cursors.first + static_cast<long>(i));
        y += symbols[static_cast<std::size_t>(wrap(k, prbs_period))] * cursors.value[i];
    }
    return y;
}

}

Combination combination_margin(const CoverageInputs& inputs, const SupplyRipple& supply, int pattern, int ripple,
                               int ripple_ui)
{
    if (pattern < 0 || pattern >= prbs_period || ripple < 0 || ripple >= ripple_ui)
        throw InputError("combination outside 127 patterns and " + std::to_string(ripple_ui) + " ripple phases");
    const std::vector<int>& symbols = reference_symbols();
    auto bit_at = [&](int offset) { return static_cast<uint8_t>(symbols[static_cast<std::size_t>(wrap(pattern + offset, prbs_period))] > 0); };

    Combination result{};
    result.pattern = pattern;
    result.ripple = ripple;
    result.bit = bit_at(0);
    double sample_time = inputs.timing.tx_start + ripple * inputs.timing.ui + inputs.tau + inputs.shift;
    RippleState state = supply.folded(sample_time);

    int slice = slice_of_bit(ripple, inputs.timing, inputs.phase, inputs.tau);
    int k = selected_comparator(inputs.dfe_sum, inputs.dfe_diff, bit_at(-1), bit_at(-2));
    result.comparator = levels_per_slice * slice + k;

    double linear = periodic_level(inputs.cursors, pattern);
    double isi = inputs.compression.output(linear);
    double slope = inputs.compression.slope(linear) * periodic_level(inputs.slopes, pattern);
    result.gain_term = (state.gain_ratio - 1) * isi;
    result.delay_term = state.gain_ratio * state.delay_shift * slope;
    result.cm_error = inputs.common_mode.error(result.comparator, state.cm_difference);
    double y = inputs.ctle_offset + isi + result.gain_term + result.delay_term;
    double offset = inputs.residual[static_cast<std::size_t>(result.comparator)] + result.cm_error;
    result.margin = offset_margin(result.bit, y, inputs.ladder[k], offset);
    result.slope = (result.bit ? 1.0 : -1.0) * state.gain_ratio * slope;
    return result;
}

std::vector<Combination> sweep_combinations(const CoverageInputs& inputs, const SupplyRipple& supply, int ripple_ui)
{
    std::vector<Combination> combinations;
    combinations.reserve(static_cast<std::size_t>(prbs_period * ripple_ui));
    for (int pattern = 0; pattern < prbs_period; ++pattern)
        for (int ripple = 0; ripple < ripple_ui; ++ripple)
            combinations.push_back(combination_margin(inputs, supply, pattern, ripple, ripple_ui));
    return combinations;
}

Combination least_margin(const std::vector<Combination>& combinations)
{
    if (combinations.empty())
        throw InputError("no combinations to pick the least margin from");
    const Combination* least = &combinations.front();
    for (const Combination& combination : combinations)
        if (combination.margin < least->margin)
            least = &combination;
    return *least;
}

unsigned prbs7_state_after(unsigned seed, long steps)
{
    if (seed == 0 || seed > 0x7f || steps < 0)
        throw InputError("need a nonzero 7-bit PRBS7 state and steps >= 0");
    unsigned state = seed;
    for (long n = 0; n < steps; ++n)
        state = ((state << 1) | (((state >> 5) ^ (state >> 6)) & 1u)) & 0x7fu;
    return state;
}

SeedChoice choose_prbs_seed(const Combination& combination, long first, long count, int ripple_ui)
{
    if (first < 0 || count < 1 || ripple_ui < 1)
        throw InputError("the counted bits and the ripple period must not be empty");
    double middle = first + (count - 1) / 2.0;
    long chosen = -1;
    for (long n = first; n < first + count; ++n)
        if (wrap(n, ripple_ui) == combination.ripple && (chosen < 0 || std::fabs(n - middle) < std::fabs(chosen - middle)))
            chosen = n;
    if (chosen < 0)
        throw InputError("no counted bit has ripple phase " + std::to_string(combination.ripple));
    long steps = wrap(combination.pattern - chosen, prbs_period);
    return SeedChoice{prbs7_state_after(coverage_reference_state, steps), chosen};
}

int pattern_of_bit(unsigned seed, long n)
{
    // the state after n bits is reached from the reference state in a whole number of steps
    unsigned target = prbs7_state_after(seed, n);
    unsigned state = coverage_reference_state;
    for (int steps = 0; steps < prbs_period; ++steps) {
        if (state == target)
            return steps;
        state = prbs7_state_after(state, 1);
    }
    throw InputError("PRBS7 state " + std::to_string(target) + " is not on the sequence");
}

namespace {

double combination_sigma(const Combination& combination, double noise, double jitter)
{
    return std::hypot(noise, jitter * combination.slope);
}

void require_noise(double noise, double jitter, double budget)
{
    if (!(noise > 0) || !(jitter >= 0))
        throw InputError("the error rate needs noise above zero and jitter not below it");
    if (!(budget >= 0))
        throw InputError("the margin budget must not be negative");
}

}

double log10_error_rate(const std::vector<Combination>& combinations, double noise, double jitter, double budget)
{
    require_noise(noise, jitter, budget);
    std::vector<double> tails;
    for (const Combination& combination : combinations)
        tails.push_back(log10_gaussian_tail((combination.margin - budget) / combination_sigma(combination, noise, jitter)));
    return log10_mean_of_powers(tails);
}

double least_margin_over_sigma(const std::vector<Combination>& combinations, double noise, double jitter,
                               double budget)
{
    require_noise(noise, jitter, budget);
    if (combinations.empty())
        throw InputError("no combinations for m/sigma");
    double least = std::numeric_limits<double>::infinity();
    for (const Combination& combination : combinations)
        least = std::min(least, (combination.margin - budget) / combination_sigma(combination, noise, jitter));
    return least;
}

std::vector<BudgetTerm> margin_budget(const NoiseFigures& noise)
{
    char latch[200];
    std::snprintf(latch, sizeof latch,
                  "hand estimate, kT/C of %.2f fF on each latch node over the integration gain of %.3f",
                  noise.latch_capacitance / 1e-15, noise.gain);
    return {
        {"latch regeneration noise", noise.latch, target_m_over_sigma * noise.latch, latch},
        {"reference noise", noise.reference, target_m_over_sigma * noise.reference,
         "hand estimate, kT/C of the two ladder tap decouplings that a comparator takes"},
        {"residual ISI past the pulse span", 0, residual_isi_budget,
         "worst PRBS7 sum of the cursors from 64 UI to 30 ns of a 30 ns pulse run at tt, gain code 3, and the "
         "PRBS7 mean level that the board coupling removes"},
        {"comparator offset drift over 0 to 100 C after one trim", 0, comparator_drift_budget,
         "largest trip change of ten trimmed comparators from 0 to 100 C, tt models, seed 1, trims held"},
        {"CTLE offset drift over 0 to 100 C after one trim", 0, ctle_drift_budget,
         "output offset change from 0 to 100 C at gain code 3 and offset code 3, tt models, seed 1"},
    };
}

double budget_total(const std::vector<BudgetTerm>& terms)
{
    double total = 0;
    for (const BudgetTerm& term : terms) {
        if (!(term.margin >= 0) || !(term.rms >= 0))
            throw InputError("budget term " + term.name + " is negative");
        total += term.margin;
    }
    return total;
}
