/* Bring-up driver of siblingphase: enable, ratio, start, poll for lock, report the result. */
#include <inttypes.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "sib_shim.h"

/* registers (doc/registers.md) */
#define A_ID       0x00
#define A_CTRL     0x04
#define A_RATIO    0x08
#define A_STATUS   0x0c
#define A_BAND     0x10
#define A_STROBE   0x1c
#define A_LOCKTIME 0x24
#define A_DACNOW   0x30

#define SIB_ID        0x51b1u
#define CTRL_ENABLE   0x0001u
#define CTRL_START    0x0002u
#define CTRL_DEFAULTS 0x0074u /* autorelock, dither, bgtrim, slope: their reset values */
#define ST_LOCKED     0x0001u
#define ST_CAL_FAIL   0x0004u
#define ST_LOL        0x0008u
#define ST_REF_LOST   0x0010u
#define ST_LOST_NOW   0x0040u

#define RATIO_MIN 13 /* the specification's range */
#define RATIO_MAX 19
#define T_REF_NS  4  /* 250 MHz reference */

enum { EXIT_LOCKED = 0, EXIT_MODEL = 1, EXIT_USAGE = 2, EXIT_CAL_FAIL = 3, EXIT_TIMEOUT = 4,
       EXIT_REF_LOST = 5, EXIT_LOCK_LOST = 6 };

static const struct {
    uint8_t addr;
    const char *name;
} DUMP[] = {{0x00, "ID"},       {0x04, "CTRL"},    {0x08, "RATIO"},  {0x0c, "STATUS"},
            {0x10, "BAND"},     {0x14, "DAC"},     {0x18, "GAIN"},   {0x1c, "STROBE"},
            {0x20, "COUNT"},    {0x24, "LOCKTIME"}, {0x28, "GAINPRE"}, {0x2c, "TIMING"},
            {0x30, "DACNOW"},   {0x34, "KDAC"},    {0x38, "SLOPE"}};

static const char *const STATES[16] = {"IDLE", "BIAS", "MSYNC", "SEARCH", "OPEN", "GEAR",
                                       "CAL", "LOCKCHK", "LOCKED", "HALT", "FAIL", "REFLOST",
                                       "PULL", "13", "14", "15"};

static void usage(FILE *f)
{
    fprintf(f,
            "usage: sib_bringup --ratio N [--log PATH] [--poll-ns NS] [--polls COUNT]\n"
            "                   [--hold-ns NS] [--model CMD]\n"
            "  --ratio N      multiplication ratio, %d to %d (required)\n"
            "  --log PATH     register log (default build/bringup/ratioN.log)\n"
            "  --poll-ns NS   bus idle between STATUS polls, 1 to 1000000 (default 100)\n"
            "  --polls COUNT  STATUS polls before a timeout, 1 to 1000000 (default 500)\n"
            "  --hold-ns NS   after lock, wait this long and check that it holds, 0 to 1000000\n"
            "                 (default 2000; 0: no check)\n"
            "  --model CMD    the model server (default \"python3 -m model.serve\", run from the\n"
            "                 repository's root)\n"
            "exit: 0 locked, 1 model or log failure, 2 usage, 3 cal_fail, 4 timeout,\n"
            "      5 reference lost, 6 lock lost in the hold check\n",
            RATIO_MIN, RATIO_MAX);
}

static int bad_usage(const char *why, const char *arg)
{
    fprintf(stderr, "sib_bringup: %s%s%s\n", why, arg ? ": " : "", arg ? arg : "");
    usage(stderr);
    return EXIT_USAGE;
}

/* a whole decimal number in [lo, hi] */
static int parse_num(const char *s, long lo, long hi, long *out)
{
    char *end;
    long v;
    if (!s || !*s || *s == '-' || *s == '+')
        return -1;
    v = strtol(s, &end, 10);
    if (*end != '\0' || v < lo || v > hi)
        return -1;
    *out = v;
    return 0;
}

static int model_failed(void)
{
    fprintf(stderr, "sib_bringup: error: %s\n", sib_error());
    sib_close();
    return EXIT_MODEL;
}

/* the run's end: a remark in the log, the server stopped */
static int finish(int code, const char *text)
{
    char buf[256];
    snprintf(buf, sizeof buf, "result: %s (exit %d)", text, code);
    if (sib_remark(buf) != 0 || sib_close() != 0) {
        fprintf(stderr, "sib_bringup: error: %s\n", sib_error());
        return code == EXIT_LOCKED ? EXIT_MODEL : code;
    }
    return code;
}

int main(int argc, char **argv)
{
    long ratio = -1, poll_ns = 100, polls = 500, hold_ns = 2000;
    const char *log_path = NULL, *model = "python3 -m model.serve";
    char log_default[64], command[1024], text[256];
    uint16_t v, st = 0, band, dac, locktime, strobe;
    long i;

    for (i = 1; i < argc; i++) {
        const char *opt = argv[i], *val = i + 1 < argc ? argv[i + 1] : NULL;
        if (strcmp(opt, "--help") == 0 || strcmp(opt, "-h") == 0) {
            usage(stdout);
            return EXIT_USAGE;
        }
        if (!val)
            return bad_usage("missing value after", opt);
        if (strcmp(opt, "--ratio") == 0) {
            if (parse_num(val, RATIO_MIN, RATIO_MAX, &ratio))
                return bad_usage("--ratio takes a whole number from 13 to 19, not", val);
        } else if (strcmp(opt, "--poll-ns") == 0) {
            if (parse_num(val, 1, 1000000, &poll_ns))
                return bad_usage("--poll-ns takes 1 to 1000000, not", val);
        } else if (strcmp(opt, "--polls") == 0) {
            if (parse_num(val, 1, 1000000, &polls))
                return bad_usage("--polls takes 1 to 1000000, not", val);
        } else if (strcmp(opt, "--hold-ns") == 0) {
            if (parse_num(val, 0, 1000000, &hold_ns))
                return bad_usage("--hold-ns takes 0 to 1000000, not", val);
        } else if (strcmp(opt, "--log") == 0) {
            if (!*val)
                return bad_usage("--log takes a path", NULL);
            log_path = val;
        } else if (strcmp(opt, "--model") == 0) {
            if (!*val)
                return bad_usage("--model takes a command", NULL);
            model = val;
        } else {
            return bad_usage("unknown argument", opt);
        }
        i++;
    }
    if (ratio < 0)
        return bad_usage("--ratio is required", NULL);
    if (!log_path) {
        snprintf(log_default, sizeof log_default, "build/bringup/ratio%ld.log", ratio);
        log_path = log_default;
    }
    size_t n = (size_t)snprintf(command, sizeof command, "sib_bringup");
    for (i = 1; i < argc && n < sizeof command; i++)
        n += (size_t)snprintf(command + n, sizeof command - n, " %s", argv[i]);

    if (sib_open(model, log_path, command) != 0)
        return model_failed();

    /* the block is there */
    if (sib_read(A_ID, &v) != 0)
        return model_failed();
    if (v != SIB_ID) {
        fprintf(stderr, "sib_bringup: error: ID reads 0x%04x, not siblingphase's 0x%04x\n", v,
                SIB_ID);
        return finish(EXIT_MODEL, "wrong ID");
    }
    /* enable, the ratio (read back), start */
    if (sib_write(A_CTRL, CTRL_DEFAULTS | CTRL_ENABLE) || sib_write(A_RATIO, (uint16_t)ratio) ||
        sib_read(A_RATIO, &v))
        return model_failed();
    if (v != ratio) {
        fprintf(stderr, "sib_bringup: error: RATIO reads %u after a write of %ld\n", v, ratio);
        return finish(EXIT_MODEL, "RATIO not taken");
    }
    if (sib_write(A_CTRL, CTRL_DEFAULTS | CTRL_ENABLE | CTRL_START))
        return model_failed();
    uint64_t t_start = sib_time_ps();

    /* poll STATUS */
    for (i = 0; i < polls; i++) {
        if (sib_idle_ns((uint32_t)poll_ns) || sib_read(A_STATUS, &st))
            return model_failed();
        if (st & (ST_REF_LOST | ST_LOST_NOW)) {
            fprintf(stderr, "sib_bringup: error: reference lost (STATUS 0x%04x, state %s) "
                            "%.3f us after the start\n",
                    st, STATES[st >> 8 & 15], (sib_time_ps() - t_start) * 1e-6);
            return finish(EXIT_REF_LOST, "reference lost");
        }
        if (st & ST_CAL_FAIL) {
            fprintf(stderr, "sib_bringup: error: calibration failed at N = %ld (STATUS 0x%04x, "
                            "state %s) %.3f us after the start\n",
                    ratio, st, STATES[st >> 8 & 15], (sib_time_ps() - t_start) * 1e-6);
            return finish(EXIT_CAL_FAIL, "cal_fail");
        }
        if (st & ST_LOCKED)
            break;
    }
    if (!(st & ST_LOCKED)) {
        fprintf(stderr, "sib_bringup: error: timeout: no lock at N = %ld after %ld polls, "
                        "%.3f us (STATUS 0x%04x, state %s)\n",
                ratio, polls, (sib_time_ps() - t_start) * 1e-6, st, STATES[st >> 8 & 15]);
        return finish(EXIT_TIMEOUT, "timeout");
    }
    double t_seen_us = (sib_time_ps() - t_start) * 1e-6;

    /* what the calibration found */
    if (sib_read(A_BAND, &band) || sib_read(A_DACNOW, &dac) || sib_read(A_LOCKTIME, &locktime) ||
        sib_read(A_STROBE, &strobe))
        return model_failed();

    /* the lock holds */
    if (hold_ns > 0) {
        if (sib_idle_ns((uint32_t)hold_ns) || sib_read(A_STATUS, &st))
            return model_failed();
        if (st & (ST_REF_LOST | ST_LOST_NOW)) {
            fprintf(stderr, "sib_bringup: error: reference lost in the hold check (STATUS "
                            "0x%04x, state %s)\n", st, STATES[st >> 8 & 15]);
            return finish(EXIT_REF_LOST, "reference lost");
        }
        if (!(st & ST_LOCKED) || (st & ST_LOL)) {
            fprintf(stderr, "sib_bringup: error: lock lost within %ld ns of lock (STATUS "
                            "0x%04x, state %s)\n", hold_ns, st, STATES[st >> 8 & 15]);
            return finish(EXIT_LOCK_LOST, "lock lost");
        }
    }

    /* a dump of every register, for the log (and its replay) */
    printf("sib_bringup: registers:");
    for (i = 0; i < (long)(sizeof DUMP / sizeof DUMP[0]); i++) {
        if (sib_read(DUMP[i].addr, &v))
            return model_failed();
        printf(" %s 0x%04x", DUMP[i].name, v);
    }
    printf("\n");

    printf("sib_bringup: N = %ld locked: band %u, DAC %u, strobe trim %u, lock time %u reference "
           "cycles; seen locked %.3f us after the start%s\n",
           ratio, band >> 8 & 15, dac & 0x3ff, strobe >> 8 & 63, locktime, t_seen_us,
           hold_ns > 0 ? ", still locked after the hold check" : "");
    printf("band = %u\n", band >> 8 & 15);
    printf("dac = %u\n", dac & 0x3ff);
    printf("locktime_cycles = %u\n", locktime);
    printf("locktime_us = %.3f\n", locktime * T_REF_NS * 1e-3);
    snprintf(text, sizeof text, "locked at N = %ld, band %u, DAC %u, lock time %u cycles", ratio,
             band >> 8 & 15, dac & 0x3ff, locktime);
    return finish(EXIT_LOCKED, text);
}
