/* Lock-step DPI bridge between the bring-up driver and the Verilator model */
#include <setjmp.h>
#include <stddef.h>

#include "gaurel_driver.h"

/* must match gaurel_driver_top */
enum request_kind {
    REQUEST_ERROR = -1,
    REQUEST_DONE = 0,
    REQUEST_WRITE = 1,
    REQUEST_READ = 2,
    REQUEST_WAIT = 3
};

#define MAX_REQUESTS 65536u

struct request {
    int kind;
    unsigned address;
    unsigned value;
};

/* The driver is blocking code and the simulation must own the only thread. Each step therefore reruns the driver
 * from the start against the answers it has had so far, and stops it with longjmp at its first new request. A
 * rerun whose calls differ from the transcript is an error, because the driver must be deterministic. */
static struct request transcript[MAX_REQUESTS];
static size_t answered;
static size_t position;
static struct request next_request;
static int pending;
static int finished;
static int broken;
static jmp_buf pause_point;

static struct gaurel_settings settings;
static struct gaurel_report report;

int gaurel_bridge_configure(int manual, int band, int icp, int autorecal, int half_chord,
                            int calibration_budget_us, int lock_budget_us, int poll_interval_us);
int gaurel_bridge_next(int read_data, int *address, int *value);
int gaurel_bridge_report(int *outcome, int *status, int *failure_code, int *band, int *icp, int *gain, int *count,
                         int *calibration_us, int *lock_us, int *requests);

static unsigned request(int kind, unsigned address, unsigned value)
{
    const struct request *entry;

    if (position < answered) {
        entry = &transcript[position++];
        if (entry->kind != kind || entry->address != address || (kind != REQUEST_READ && entry->value != value)) {
            broken = 1;
            longjmp(pause_point, 1);
        }
        return entry->value;
    }

    if (answered == MAX_REQUESTS)
        broken = 1;
    next_request.kind = kind;
    next_request.address = address;
    next_request.value = value;
    longjmp(pause_point, 1);
}

void gaurel_platform_write(unsigned address, unsigned value)
{
    (void) request(REQUEST_WRITE, address, value);
}

unsigned gaurel_platform_read(unsigned address)
{
    return request(REQUEST_READ, address, 0);
}

void gaurel_platform_wait(unsigned microseconds)
{
    (void) request(REQUEST_WAIT, 0, microseconds);
}

/* A negative budget keeps the driver's default. */
int gaurel_bridge_configure(int manual, int band, int icp, int autorecal, int half_chord,
                            int calibration_budget_us, int lock_budget_us, int poll_interval_us)
{
    answered = 0;
    position = 0;
    pending = 0;
    finished = 0;
    broken = 0;

    gaurel_default_settings(&settings);
    if (band < 0 || icp < 0)
        return -1;
    settings.manual = manual != 0;
    settings.band = (unsigned) band;
    settings.icp = (unsigned) icp;
    settings.autorecal = autorecal != 0;
    settings.half_chord = half_chord != 0;
    if (calibration_budget_us >= 0)
        settings.calibration_budget_us = (unsigned long) calibration_budget_us;
    if (lock_budget_us >= 0)
        settings.lock_budget_us = (unsigned long) lock_budget_us;
    if (poll_interval_us >= 0)
        settings.poll_interval_us = (unsigned) poll_interval_us;
    return 0;
}

int gaurel_bridge_next(int read_data, int *address, int *value)
{
    if (broken)
        return REQUEST_ERROR;
    if (finished)
        return REQUEST_DONE;

    /* the simulation has carried out the last request */
    if (pending) {
        transcript[answered] = next_request;
        if (next_request.kind == REQUEST_READ)
            transcript[answered].value = (unsigned) read_data & 0xffu;
        answered++;
        pending = 0;
    }

    position = 0;
    if (setjmp(pause_point) == 0) {
        gaurel_bring_up(&settings, &report);
        if (position != answered) {
            broken = 1;
            return REQUEST_ERROR;
        }
        finished = 1;
        return REQUEST_DONE;
    }
    if (broken)
        return REQUEST_ERROR;

    pending = 1;
    *address = (int) next_request.address;
    *value = (int) next_request.value;
    return next_request.kind;
}

int gaurel_bridge_report(int *outcome, int *status, int *failure_code, int *band, int *icp, int *gain, int *count,
                         int *calibration_us, int *lock_us, int *requests)
{
    if (!finished)
        return -1;
    *outcome = (int) report.outcome;
    *status = (int) report.status;
    *failure_code = (int) report.failure_code;
    *band = (int) report.band;
    *icp = (int) report.icp;
    *gain = (int) report.gain;
    *count = (int) report.count;
    *calibration_us = (int) report.calibration_us;
    *lock_us = (int) report.lock_us;
    *requests = (int) answered;
    return 0;
}
