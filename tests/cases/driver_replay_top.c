/* Stand-in for gaurel_driver_top: the driver through the real bridge, against registers replayed from a script */
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "gaurel_driver.h"

int gaurel_bridge_configure(int manual, int band, int icp, int autorecal, int half_chord,
                            int calibration_budget_us, int lock_budget_us, int poll_interval_us);
int gaurel_bridge_next(int read_data, int *address, int *value);
int gaurel_bridge_report(int *outcome, int *status, int *failure_code, int *band, int *icp, int *gain, int *count,
                         int *calibration_us, int *lock_us, int *requests);

/* as in gaurel_driver_top and gaurel_model */
#define REQUEST_DONE 0
#define REQUEST_WRITE 1
#define REQUEST_READ 2
#define REQUEST_WAIT 3
#define RESET_CYCLES 8.5
#define ACCESS_CYCLES 3.0

#define MAX_CHANGES 256
#define NAME_LENGTH 32

struct change {
    double time_s;
    char name[NAME_LENGTH];
    long value;
};

static struct change changes[MAX_CHANGES];
static int change_count;
static unsigned control;

static void fail(const char *message, const char *detail)
{
    fprintf(stderr, "driver_replay_top: %s %s\n", message, detail);
    exit(1);
}

static const char *plusarg(int argc, char **argv, const char *name)
{
    size_t length = strlen(name);
    int index;

    for (index = 1; index < argc; index++)
        if (argv[index][0] == '+' && strncmp(argv[index] + 1, name, length) == 0 && argv[index][1 + length] == '=')
            return argv[index] + 2 + length;
    return NULL;
}

static int number_plusarg(int argc, char **argv, const char *name)
{
    const char *text = plusarg(argc, argv, name);
    return text == NULL ? -1 : atoi(text);
}

/* the first value of a 'key count values' line of the model's parameter file */
static double parameter(const char *path, const char *key, int required, double fallback)
{
    char line[4096], word[64];
    double value;
    FILE *file = fopen(path, "r");

    if (file == NULL)
        fail("cannot read", path);
    while (fgets(line, sizeof line, file) != NULL) {
        if (sscanf(line, "%63s %*d %lf", word, &value) == 2 && strcmp(word, key) == 0) {
            fclose(file);
            return value;
        }
    }
    fclose(file);
    if (required)
        fail("the parameter file lacks", key);
    return fallback;
}

static void read_script(const char *path)
{
    char line[256];
    double time_us;
    FILE *file = fopen(path, "r");

    if (file == NULL)
        fail("cannot read", path);
    while (fgets(line, sizeof line, file) != NULL) {
        struct change *entry = &changes[change_count];
        if (line[0] == '#' || strspn(line, " \t\r\n") == strlen(line))
            continue;
        if (change_count == MAX_CHANGES)
            fail("too many changes in", path);
        if (sscanf(line, "%lf %31s %li", &time_us, entry->name, &entry->value) != 3)
            fail("unreadable script line", line);
        entry->time_s = time_us * 1e-6;
        change_count++;
    }
    fclose(file);
}

/* a scripted value as it stands at the given time; the script must give every register from time zero */
static long scripted(const char *name, double time_s)
{
    long value = -1;
    int index;

    for (index = 0; index < change_count; index++)
        if (strcmp(changes[index].name, name) == 0 && changes[index].time_s <= time_s)
            value = changes[index].value;
    if (value < 0)
        fail("the script does not give", name);
    return value;
}

static unsigned read_register(unsigned address, double time_s)
{
    switch (address) {
    case GAUREL_CTRL:
        return control & ~GAUREL_CTRL_START;
    case GAUREL_STATUS:
        return (unsigned) scripted("status", time_s);
    case GAUREL_BAND:
        return (unsigned) scripted("band", time_s);
    case GAUREL_ICP:
        return (unsigned) scripted("icp", time_s);
    case GAUREL_GAIN_LOW:
        return (unsigned) scripted("gain", time_s) & 0xffu;
    case GAUREL_GAIN_HIGH:
        return (unsigned) scripted("gain", time_s) >> 8 & 0xffu;
    case GAUREL_COUNT_LOW:
        return (unsigned) scripted("count", time_s) & 0xffu;
    case GAUREL_COUNT_HIGH:
        return (unsigned) scripted("count", time_s) >> 8 & 0xffu;
    default:
        return 0;
    }
}

int main(int argc, char **argv)
{
    const char *parameters = plusarg(argc, argv, "parameters");
    const char *results = plusarg(argc, argv, "results");
    const char *script = plusarg(argc, argv, "registers");
    double fref, duration, access_s, time_s;
    int kind, address, value, read_data, hold_us, index;
    int outcome, status, failure_code, band, icp, gain, count, calibration_us, lock_us, requests;
    FILE *file;

    if (parameters == NULL || results == NULL || script == NULL)
        fail("needs", "+parameters, +results and +registers");
    read_script(script);
    fref = parameter(parameters, "fref_hz", 1, 0.0);
    duration = parameter(parameters, "duration_s", 1, 0.0);
    access_s = ACCESS_CYCLES / fref;

    if (gaurel_bridge_configure((int) parameter(parameters, "manual", 1, 0.0),
                                (int) parameter(parameters, "band", 0, 8.0),
                                (int) parameter(parameters, "icp", 0, 8.0),
                                (int) parameter(parameters, "autorecal", 1, 0.0),
                                (int) parameter(parameters, "half_chord", 1, 0.0),
                                number_plusarg(argc, argv, "calibration_budget_us"),
                                number_plusarg(argc, argv, "lock_budget_us"),
                                number_plusarg(argc, argv, "poll_interval_us")) != 0)
        fail("the bridge refused", "the driver's settings");
    hold_us = number_plusarg(argc, argv, "hold_us");

    /* driver requests, each bus access three reference cycles long */
    time_s = RESET_CYCLES / fref;
    read_data = 0;
    kind = gaurel_bridge_next(read_data, &address, &value);
    while (kind != REQUEST_DONE) {
        if (time_s > duration)
            fail("the driver has not returned", "before the run's duration");
        switch (kind) {
        case REQUEST_WRITE:
            if ((unsigned) address == GAUREL_CTRL)
                control = (unsigned) value;
            time_s += access_s;
            break;
        case REQUEST_READ:
            time_s += access_s;
            read_data = (int) read_register((unsigned) address, time_s);
            break;
        case REQUEST_WAIT:
            time_s += value * 1e-6;
            break;
        default:
            fail("the driver's calls changed on a rerun,", "or were too many");
        }
        kind = gaurel_bridge_next(read_data, &address, &value);
    }
    if (gaurel_bridge_report(&outcome, &status, &failure_code, &band, &icp, &gain, &count, &calibration_us,
                             &lock_us, &requests) != 0)
        fail("the bridge has", "no report");
    if (hold_us > 0)
        time_s += hold_us * 1e-6;

    /* results as the model writes them, with the bands that the logic drove up to the end */
    file = fopen(results, "w");
    if (file == NULL)
        fail("cannot write", results);
    fprintf(file, "event reset_release %.12e 1\n", RESET_CYCLES / fref);
    for (index = 0; index < change_count; index++)
        if (strcmp(changes[index].name, "band") == 0 && changes[index].time_s <= time_s)
            fprintf(file, "event band %.12e %ld\n", changes[index].time_s, changes[index].value);
    fprintf(file, "register status %d\nregister band %d\nregister icp %d\nregister gain %d\nregister count %d\n",
            status, band, icp, gain, count);
    fprintf(file, "register driver_outcome %d\nregister driver_failure_code %d\nregister driver_calibration_us %d\n"
            "register driver_lock_us %d\nregister driver_requests %d\n", outcome, failure_code, calibration_us,
            lock_us, requests);
    fprintf(file, "register lock_at_end %d\n", (int) (read_register(GAUREL_STATUS, time_s) & GAUREL_STATUS_LOCK));
    fprintf(file, "done %.12e 0\n", time_s);
    fclose(file);
    return 0;
}
