/* Register shim of the bring-up driver: APB transfers to the model server, each one logged. */
#ifndef SIB_SHIM_H
#define SIB_SHIM_H

#include <stdint.h>

/* Starts the model server (`model_cmd` through /bin/sh, its stdin and stdout on pipes), reads
 * its greeting and opens the log with its header: the command that ran, then the model's
 * parameters and options as the server names them. 0, or -1 with sib_error() set. */
int sib_open(const char *model_cmd, const char *log_path, const char *command);

/* One APB write or read; each is logged as `time_ps R|W 0xAA 0xDDDD` (time: the commit edge
 * in model time). 0, or -1 with sib_error() set. */
int sib_write(uint8_t addr, uint16_t data);
int sib_read(uint8_t addr, uint16_t *data);

/* The bus idles `ns` nanoseconds (not a transaction: not logged). */
int sib_idle_ns(uint32_t ns);

/* Model time (ps) of the last transfer's commit edge, or of the end of the last idle. */
uint64_t sib_time_ps(void);

/* A `# ` remark line in the log (the driver's result). */
int sib_remark(const char *text);

/* Stops the server and closes the log. 0, or -1 with sib_error() set. */
int sib_close(void);

const char *sib_error(void);

#endif
