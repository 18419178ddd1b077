/* Gaurel bring-up driver */
#ifndef GAUREL_DRIVER_H
#define GAUREL_DRIVER_H

#include <stdbool.h>

/* registers */
#define GAUREL_CTRL        0x0u
#define GAUREL_STATUS      0x1u
#define GAUREL_BAND        0x2u
#define GAUREL_ICP         0x3u
#define GAUREL_GAIN_LOW    0x4u
#define GAUREL_GAIN_HIGH   0x5u
#define GAUREL_COUNT_LOW   0x6u
#define GAUREL_COUNT_HIGH  0x7u

/* CTRL bits */
#define GAUREL_CTRL_START       0x01u
#define GAUREL_CTRL_MANUAL      0x02u
#define GAUREL_CTRL_AUTORECAL   0x04u
#define GAUREL_CTRL_POWER_DOWN  0x08u
#define GAUREL_CTRL_HALF_CHORD  0x10u

/* STATUS bits */
#define GAUREL_STATUS_LOCK        0x01u
#define GAUREL_STATUS_LOST        0x02u
#define GAUREL_STATUS_DONE        0x04u
#define GAUREL_STATUS_FAILED      0x08u
#define GAUREL_STATUS_CODE_SHIFT  4
#define GAUREL_STATUS_CODE_MASK   0x70u
#define GAUREL_STATUS_BUSY        0x80u

/* failure codes in STATUS */
#define GAUREL_FAILURE_NONE         0u
#define GAUREL_FAILURE_ABOVE_BANDS  1u
#define GAUREL_FAILURE_BELOW_BANDS  2u
#define GAUREL_FAILURE_GAIN_LOW     3u
#define GAUREL_FAILURE_GAIN_HIGH    4u

#define GAUREL_CODES 16u

/* The board or the testbench provides these three. Addresses are the 4-bit APB addresses above, data is one
 * byte, and a wait is in microseconds of the host's own timer, so it does not depend on the reference. */
void gaurel_platform_write(unsigned address, unsigned value);
unsigned gaurel_platform_read(unsigned address);
void gaurel_platform_wait(unsigned microseconds);

enum gaurel_outcome {
    GAUREL_LOCKED = 0,
    GAUREL_CALIBRATION_FAILED = 1,
    GAUREL_CALIBRATION_TIMEOUT = 2,
    GAUREL_LOCK_TIMEOUT = 3,
    GAUREL_CONTROL_MISMATCH = 4,
    GAUREL_BAD_SETTINGS = 5
};

struct gaurel_settings {
    bool manual;
    unsigned band;
    unsigned icp;
    bool autorecal;
    bool half_chord;

    /* budgets count the waits only, not the bus accesses between them */
    unsigned long calibration_budget_us;
    unsigned long lock_budget_us;
    unsigned poll_interval_us;
};

struct gaurel_report {
    enum gaurel_outcome outcome;
    unsigned status;
    unsigned failure_code;
    unsigned band;
    unsigned icp;
    unsigned gain;
    unsigned count;
    unsigned long calibration_us;
    unsigned long lock_us;
};

void gaurel_default_settings(struct gaurel_settings *settings);
enum gaurel_outcome gaurel_bring_up(const struct gaurel_settings *settings, struct gaurel_report *report);
const char *gaurel_outcome_name(enum gaurel_outcome outcome);
const char *gaurel_failure_name(unsigned code);

#endif
