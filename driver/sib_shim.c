/* Register shim: the transport to the model server over pipes, and the transaction log. */
#define _POSIX_C_SOURCE 200809L

#include "sib_shim.h"

#include <errno.h>
#include <inttypes.h>
#include <signal.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/stat.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#define LINE_MAX_LEN 512

static FILE *to_model;   /* the server's stdin */
static FILE *from_model; /* its stdout */
static FILE *log_file;
static pid_t model_pid = -1;
static uint64_t now_ps;
static char err_text[LINE_MAX_LEN + 128];

static int fail(const char *fmt, ...)
{
    va_list ap;
    va_start(ap, fmt);
    vsnprintf(err_text, sizeof err_text, fmt, ap);
    va_end(ap);
    return -1;
}

const char *sib_error(void) { return err_text; }

uint64_t sib_time_ps(void) { return now_ps; }

/* mkdir -p of the folder that holds `path` */
static int make_parents(const char *path)
{
    char buf[LINE_MAX_LEN];
    size_t n = strlen(path);
    if (n >= sizeof buf)
        return fail("log path too long");
    memcpy(buf, path, n + 1);
    for (char *p = buf + 1; *p; p++) {
        if (*p != '/')
            continue;
        *p = '\0';
        if (mkdir(buf, 0777) != 0 && errno != EEXIST)
            return fail("cannot make %s: %s", buf, strerror(errno));
        *p = '/';
    }
    return 0;
}

/* one reply line from the server, newline removed */
static int reply(char *line, size_t size)
{
    if (!fgets(line, (int)size, from_model))
        return fail("the model server closed its output (see its messages above)");
    size_t n = strlen(line);
    if (n == 0 || line[n - 1] != '\n')
        return fail("the model server's reply is cut short: %s", line);
    line[n - 1] = '\0';
    if (strncmp(line, "err ", 4) == 0)
        return fail("the model server refused: %s", line + 4);
    return 0;
}

int sib_open(const char *model_cmd, const char *log_path, const char *command)
{
    int in[2], out[2];
    char line[LINE_MAX_LEN];

    signal(SIGPIPE, SIG_IGN); /* a dead server is a write error, not a signal */
    if (pipe(in) != 0 || pipe(out) != 0)
        return fail("pipe: %s", strerror(errno));
    fflush(stdout);
    fflush(stderr);
    model_pid = fork();
    if (model_pid < 0)
        return fail("fork: %s", strerror(errno));
    if (model_pid == 0) {
        dup2(in[0], STDIN_FILENO);
        dup2(out[1], STDOUT_FILENO);
        close(in[0]);
        close(in[1]);
        close(out[0]);
        close(out[1]);
        execl("/bin/sh", "sh", "-c", model_cmd, (char *)NULL);
        _exit(127);
    }
    close(in[0]);
    close(out[1]);
    to_model = fdopen(in[1], "w");
    from_model = fdopen(out[0], "r");
    if (!to_model || !from_model)
        return fail("fdopen: %s", strerror(errno));
    if (reply(line, sizeof line) != 0)
        return -1;
    if (strncmp(line, "sib-model ", 10) != 0)
        return fail("not the model server's greeting: %s", line);
    const char *t = strstr(line, " t_ps=");
    if (!t || sscanf(t + 6, "%" SCNu64, &now_ps) != 1)
        return fail("the model server's greeting has no t_ps: %s", line);
    if (make_parents(log_path) != 0)
        return -1;
    log_file = fopen(log_path, "w");
    if (!log_file)
        return fail("cannot write %s: %s", log_path, strerror(errno));
    /* the header: `# sib_bringup ARGS; model: GREETING` (no ';' or control in ARGS) */
    fputs("# ", log_file);
    for (const char *c = command; *c; c++)
        fputc((*c == ';' || (unsigned char)*c < 0x20) ? '?' : *c, log_file);
    fprintf(log_file, "; model: %s\n", line);
    if (fflush(log_file) != 0)
        return fail("cannot write %s: %s", log_path, strerror(errno));
    return 0;
}

static int ask(const char *fmt, ...)
{
    va_list ap;
    if (!to_model)
        return fail("the model server is not open");
    va_start(ap, fmt);
    vfprintf(to_model, fmt, ap);
    va_end(ap);
    if (fflush(to_model) != 0)
        return fail("the model server does not take input: %s", strerror(errno));
    return 0;
}

static int log_line(char op, uint8_t addr, uint16_t data)
{
    if (fprintf(log_file, "%" PRIu64 " %c 0x%02x 0x%04x\n", now_ps, op, addr, data) < 0 ||
        fflush(log_file) != 0)
        return fail("cannot write the log: %s", strerror(errno));
    return 0;
}

static int transfer(char op, uint8_t addr, uint16_t wdata, uint16_t *rdata)
{
    char line[LINE_MAX_LEN];
    uint64_t t;
    unsigned v;
    int used = 0;

    if (op == 'W' ? ask("W 0x%02x 0x%04x\n", addr, wdata) : ask("R 0x%02x\n", addr))
        return -1;
    if (reply(line, sizeof line) != 0)
        return -1;
    if (sscanf(line, "ok %" SCNu64 " 0x%4x%n", &t, &v, &used) != 2 || line[used] != '\0')
        return fail("unreadable reply to %c 0x%02x: %s", op, addr, line);
    if (t <= now_ps)
        return fail("the model's time went back: %" PRIu64 " after %" PRIu64 " ps", t, now_ps);
    if (op == 'W' && v != wdata)
        return fail("the model took 0x%04x for a write of 0x%04x", v, wdata);
    now_ps = t;
    if (rdata)
        *rdata = (uint16_t)v;
    return log_line(op, addr, (uint16_t)v);
}

int sib_write(uint8_t addr, uint16_t data) { return transfer('W', addr, data, NULL); }

int sib_read(uint8_t addr, uint16_t *data) { return transfer('R', addr, 0, data); }

int sib_idle_ns(uint32_t ns)
{
    char line[LINE_MAX_LEN];
    uint64_t t;
    int used = 0;

    if (ask("I %" PRIu32 "\n", ns) || reply(line, sizeof line))
        return -1;
    if (sscanf(line, "ok %" SCNu64 "%n", &t, &used) != 1 || line[used] != '\0')
        return fail("unreadable reply to I %" PRIu32 ": %s", ns, line);
    now_ps = t;
    return 0;
}

int sib_remark(const char *text)
{
    if (!log_file)
        return fail("no log");
    fputs("# ", log_file);
    for (const char *c = text; *c; c++)
        fputc((unsigned char)*c < 0x20 ? ' ' : *c, log_file);
    fputc('\n', log_file);
    return fflush(log_file) == 0 ? 0 : fail("cannot write the log: %s", strerror(errno));
}

int sib_close(void)
{
    int rc = 0, status = 0;

    if (to_model) {
        fputs("Q\n", to_model);
        fclose(to_model);
        to_model = NULL;
    }
    if (from_model) {
        fclose(from_model);
        from_model = NULL;
    }
    if (model_pid > 0) {
        if (waitpid(model_pid, &status, 0) < 0)
            rc = fail("waitpid: %s", strerror(errno));
        else if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            rc = fail("the model server ended with status %d", status);
        model_pid = -1;
    }
    if (log_file) {
        if (fclose(log_file) != 0)
            rc = fail("cannot close the log: %s", strerror(errno));
        log_file = NULL;
    }
    return rc;
}
