/* Gaurel bring-up driver */
#include "gaurel_driver.h"

#define BYTE_MASK 0xffu
#define CODE_MASK 0x0fu
#define COUNT_HIGH_MASK 0x1fu

void gaurel_default_settings(struct gaurel_settings *settings)
{
    settings->manual = false;
    settings->band = 8;
    settings->icp = 8;
    settings->autorecal = false;
    settings->half_chord = false;
    settings->calibration_budget_us = 100;
    settings->lock_budget_us = 50;
    settings->poll_interval_us = 1;
}

static unsigned read_register(unsigned address)
{
    return gaurel_platform_read(address) & BYTE_MASK;
}

static bool wait_for_status(unsigned mask, unsigned long budget_us, unsigned poll_us, unsigned *status,
                            unsigned long *waited_us)
{
    *waited_us = 0;
    for (;;) {
        *status = read_register(GAUREL_STATUS);
        if (*status & mask)
            return true;
        if (*waited_us >= budget_us)
            return false;
        gaurel_platform_wait(poll_us);
        *waited_us += poll_us;
    }
}

static void read_results(struct gaurel_report *report)
{
    unsigned low, high;

    report->band = read_register(GAUREL_BAND) & CODE_MASK;
    report->icp = read_register(GAUREL_ICP) & CODE_MASK;

    low = read_register(GAUREL_GAIN_LOW);
    high = read_register(GAUREL_GAIN_HIGH);
    report->gain = high << 8 | low;

    low = read_register(GAUREL_COUNT_LOW);
    high = read_register(GAUREL_COUNT_HIGH) & COUNT_HIGH_MASK;
    report->count = high << 8 | low;
}

static bool start(const struct gaurel_settings *settings)
{
    unsigned control = 0;

    /* Power down first, so that a second bring-up also starts from cold with the bias and LDO waits. Reading
     * back a CTRL that is not zero also shows that the bus works. */
    gaurel_platform_write(GAUREL_CTRL, GAUREL_CTRL_POWER_DOWN);
    if (read_register(GAUREL_CTRL) != GAUREL_CTRL_POWER_DOWN)
        return false;
    gaurel_platform_write(GAUREL_STATUS, GAUREL_STATUS_LOST);

    /* mode and codes */
    if (settings->autorecal)
        control |= GAUREL_CTRL_AUTORECAL;
    if (settings->half_chord)
        control |= GAUREL_CTRL_HALF_CHORD;
    if (settings->manual) {
        /* BAND and ICP take a write only once the manual bit is set */
        control |= GAUREL_CTRL_MANUAL;
        gaurel_platform_write(GAUREL_CTRL, control);
        gaurel_platform_write(GAUREL_BAND, settings->band);
        gaurel_platform_write(GAUREL_ICP, settings->icp);
    }

    gaurel_platform_write(GAUREL_CTRL, control | GAUREL_CTRL_START);
    return read_register(GAUREL_CTRL) == control;
}

static enum gaurel_outcome await_lock(const struct gaurel_settings *settings, struct gaurel_report *report,
                                      unsigned *status)
{
    /* calibration */
    if (!wait_for_status(GAUREL_STATUS_DONE | GAUREL_STATUS_FAILED, settings->calibration_budget_us,
                         settings->poll_interval_us, status, &report->calibration_us))
        return GAUREL_CALIBRATION_TIMEOUT;
    if (*status & GAUREL_STATUS_FAILED)
        return GAUREL_CALIBRATION_FAILED;

    /* A failure here comes from a recalibration after a loss of lock. */
    if (!wait_for_status(GAUREL_STATUS_LOCK | GAUREL_STATUS_FAILED, settings->lock_budget_us,
                         settings->poll_interval_us, status, &report->lock_us))
        return GAUREL_LOCK_TIMEOUT;
    if (*status & GAUREL_STATUS_FAILED)
        return GAUREL_CALIBRATION_FAILED;
    return GAUREL_LOCKED;
}

enum gaurel_outcome gaurel_bring_up(const struct gaurel_settings *settings, struct gaurel_report *report)
{
    unsigned status = 0;

    report->outcome = GAUREL_BAD_SETTINGS;
    report->status = 0;
    report->failure_code = GAUREL_FAILURE_NONE;
    report->band = 0;
    report->icp = 0;
    report->gain = 0;
    report->count = 0;
    report->calibration_us = 0;
    report->lock_us = 0;
    if (settings->band >= GAUREL_CODES || settings->icp >= GAUREL_CODES || settings->poll_interval_us == 0)
        return GAUREL_BAD_SETTINGS;

    if (start(settings)) {
        report->outcome = await_lock(settings, report, &status);
    } else {
        report->outcome = GAUREL_CONTROL_MISMATCH;
        status = read_register(GAUREL_STATUS);
    }

    /* results */
    report->status = status;
    report->failure_code = (status & GAUREL_STATUS_CODE_MASK) >> GAUREL_STATUS_CODE_SHIFT;
    read_results(report);
    return report->outcome;
}

const char *gaurel_outcome_name(enum gaurel_outcome outcome)
{
    switch (outcome) {
    case GAUREL_LOCKED:
        return "locked";
    case GAUREL_CALIBRATION_FAILED:
        return "calibration failed";
    case GAUREL_CALIBRATION_TIMEOUT:
        return "calibration timed out";
    case GAUREL_LOCK_TIMEOUT:
        return "lock timed out";
    case GAUREL_CONTROL_MISMATCH:
        return "CTRL read back differs";
    case GAUREL_BAD_SETTINGS:
        return "bad settings";
    }
    return "unknown outcome";
}

const char *gaurel_failure_name(unsigned code)
{
    switch (code) {
    case GAUREL_FAILURE_NONE:
        return "none";
    case GAUREL_FAILURE_ABOVE_BANDS:
        return "reference above the highest band";
    case GAUREL_FAILURE_BELOW_BANDS:
        return "reference below the lowest band";
    case GAUREL_FAILURE_GAIN_LOW:
        return "gain under the trim's range";
    case GAUREL_FAILURE_GAIN_HIGH:
        return "gain over the trim's range";
    default:
        return "unknown failure code";
    }
}
