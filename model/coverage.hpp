#pragma once

#include "blocks.hpp"
#include "ripple.hpp"

#include <cstdint>
#include <string>
#include <vector>

constexpr int prbs_period = 127;
constexpr unsigned coverage_reference_state = 0x7f;

// whole UI in one ripple period, failing when the period is not a whole number of UI
int ripple_period_ui(double period, double ui);

// dy/dtau of a single-UI pulse at tau + j ui, by central difference
Cursors slope_cursors(const Pulse& pulse, double tau, double ui, double step = 1 * picosecond);

// everything that sets the margin of one bit once training has ended
struct CoverageInputs {
    Cursors cursors;
    Cursors slopes;
    Compression compression;
    double ctle_offset;
    Thresholds ladder;
    std::array<double, slice_comparators> residual;
    ComparatorCommonMode common_mode;
    int dfe_sum;
    int dfe_diff;
    ClockTiming timing;
    double phase;
    double tau;
    double shift = 0;
};

// Pattern p is bit p of the PRBS7 stream from coverage_reference_state, repeated with period 127,
// and ripple phase r puts the bit's sampling instant at tx_start + r ui + tau + shift of the supply
// run, shift moving the instant for a bathtub.
// The margin takes the decisions before the bit as sent, so the DFE selects from the pattern.
struct Combination {
    int pattern;
    int ripple;
    uint8_t bit;
    int comparator;
    double margin;
    double slope;
    double gain_term;
    double delay_term;
    double cm_error;
};

Combination combination_margin(const CoverageInputs& inputs, const SupplyRipple& supply, int pattern, int ripple,
                               int ripple_ui);

// every pattern at every ripple phase, pattern-major
std::vector<Combination> sweep_combinations(const CoverageInputs& inputs, const SupplyRipple& supply, int ripple_ui);

// least margin, the first in the sweep's order on a tie
Combination least_margin(const std::vector<Combination>& combinations);

unsigned prbs7_state_after(unsigned seed, long steps);

// Stream bit n of a lane run has ripple phase n mod ripple_ui, because every segment starts its
// deck on a whole number of ripple periods. The rule takes the counted bit of the combination's
// ripple phase nearest the middle of the counted bits (the earlier on a tie) and the starting
// state that puts the combination's pattern on it.
struct SeedChoice {
    unsigned seed;
    long bit;
};

SeedChoice choose_prbs_seed(const Combination& combination, long first, long count, int ripple_ui);

// pattern and ripple phase of stream bit n of a stream that starts at seed
int pattern_of_bit(unsigned seed, long n);

// log10 of the mean over the combinations of Q((margin - budget) / sigma), sigma the root sum of
// squares of the noise and the jitter times the slope at the sampling instant
double log10_error_rate(const std::vector<Combination>& combinations, double noise, double jitter,
                        double budget = 0);

// least (margin - budget) / sigma over the combinations
double least_margin_over_sigma(const std::vector<Combination>& combinations, double noise, double jitter,
                               double budget = 0);

// Q(7.03) is 1e-12. A rate beyond it is quoted as below 1e-12 at the printed m/sigma.
constexpr double target_m_over_sigma = 7.03;

// A random term of rms r takes target_m_over_sigma * r off every margin, which at 1e-12 is never
// less than adding it to sigma in quadrature. A fixed term takes its own size.
struct BudgetTerm {
    std::string name;
    double rms;
    double margin;
    std::string source;
};

constexpr double residual_isi_budget = 4.5 * millivolt;
constexpr double comparator_drift_budget = 9.0 * millivolt;
constexpr double ctle_drift_budget = 2.1 * millivolt;

std::vector<BudgetTerm> margin_budget(const NoiseFigures& noise);
double budget_total(const std::vector<BudgetTerm>& terms);
