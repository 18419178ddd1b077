/* Fake register file for the bring-up driver's own test: every call is printed, STATUS answers come from argv */
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "gaurel_driver.h"

#define MAX_ANSWERS 64

static unsigned long answers[MAX_ANSWERS];
static int answer_count;
static int answer_next;
static unsigned control;
static int corrupt_control;

void gaurel_platform_write(unsigned address, unsigned value)
{
    printf("write %u 0x%02x\n", address, value);
    if (address == GAUREL_CTRL)
        control = value;
}

unsigned gaurel_platform_read(unsigned address)
{
    unsigned value = 0;

    if (address == GAUREL_STATUS) {
        value = (unsigned) answers[answer_next];
        if (answer_next < answer_count - 1)
            answer_next++;
    } else if (address == GAUREL_CTRL) {
        value = corrupt_control ? control & ~GAUREL_CTRL_POWER_DOWN : control & ~GAUREL_CTRL_START;
    } else {
        value = 0x10u + address;
    }
    printf("read %u 0x%02x\n", address, value);
    return value;
}

void gaurel_platform_wait(unsigned microseconds)
{
    printf("wait %u\n", microseconds);
}

int main(int argc, char **argv)
{
    struct gaurel_settings settings;
    struct gaurel_report report;
    int index;

    if (argc < 3 || argc - 2 > MAX_ANSWERS) {
        fprintf(stderr, "usage: %s auto|manual|mismatch|bad_band STATUS...\n", argv[0]);
        return 2;
    }
    answer_count = argc - 2;
    for (index = 0; index < answer_count; index++)
        answers[index] = strtoul(argv[index + 2], NULL, 0);

    gaurel_default_settings(&settings);
    settings.calibration_budget_us = 5;
    settings.lock_budget_us = 3;
    if (strcmp(argv[1], "manual") == 0) {
        settings.manual = true;
        settings.band = 11;
        settings.icp = 3;
    } else if (strcmp(argv[1], "mismatch") == 0) {
        corrupt_control = 1;
    } else if (strcmp(argv[1], "bad_band") == 0) {
        settings.band = 16;
    } else if (strcmp(argv[1], "auto") != 0) {
        return 2;
    }

    gaurel_bring_up(&settings, &report);
    printf("outcome %d code %u status 0x%02x band %u icp %u gain %u count %u calibration_us %lu lock_us %lu\n",
           (int) report.outcome, report.failure_code, report.status, report.band, report.icp, report.gain,
           report.count, report.calibration_us, report.lock_us);
    return 0;
}
