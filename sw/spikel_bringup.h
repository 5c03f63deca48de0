/* Spikel bring-up routine */

#ifndef SPIKEL_BRINGUP_H
#define SPIKEL_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define SPIKEL_CTRL   0x00u
#define SPIKEL_CONFIG 0x04u
#define SPIKEL_BAND   0x08u
#define SPIKEL_STATUS 0x0Cu
#define SPIKEL_COUNT  0x10u

/* CTRL fields */
#define SPIKEL_CTRL_ENABLE     (1u << 0)
#define SPIKEL_CTRL_START      (1u << 1)
#define SPIKEL_CTRL_TRACK_EN   (1u << 2)
#define SPIKEL_CTRL_SOFT_RESET (1u << 3)

/* STATUS fields */
#define SPIKEL_STATUS_LOCKED     (1u << 0)
#define SPIKEL_STATUS_LOST       (1u << 1)
#define SPIKEL_STATUS_CAL_DONE   (1u << 2)
#define SPIKEL_STATUS_CAL_FAIL   (1u << 3)
#define SPIKEL_STATUS_BAND_LIMIT (1u << 4)
#define SPIKEL_STATUS_STATE_SHIFT 8u
#define SPIKEL_STATUS_STATE_MASK  (7u << SPIKEL_STATUS_STATE_SHIFT)

/* sequencer states in STATUS */
#define SPIKEL_STATE_OFF     0u
#define SPIKEL_STATE_BIAS    1u
#define SPIKEL_STATE_SEARCH  2u
#define SPIKEL_STATE_ACQUIRE 3u
#define SPIKEL_STATE_LOCKED  4u
#define SPIKEL_STATE_PARK    5u

/* STATUS reads after the soft reset, before N is written.
   The register map has no flag for a setting that has reached the ref domain, so the routine waits
   by count: 32 reads of at least two pclk cycles at 100 MHz span 640 ns, beyond the 200 ns crossing
   each way. */
#define SPIKEL_RESET_POLLS 32u

/* STATUS reads allowed for lock, suited to a bus at full speed (20 ns a read) */
#define SPIKEL_LOCK_POLLS 4096u

enum spikel_result {
    SPIKEL_OK = 0,
    SPIKEL_ERROR_ARGUMENT = -1,
    SPIKEL_ERROR_BUS = -2,
    SPIKEL_ERROR_N_REFUSED = -3,
    SPIKEL_ERROR_RESET = -4,
    SPIKEL_ERROR_CAL_FAIL = -5,
    SPIKEL_ERROR_TIMEOUT = -6
};

/* Register access supplied by the caller. Each returns 0 on success and nonzero on a bus error
   (PSLVERR). */
struct spikel_bus {
    int (*read)(void *context, uint32_t offset, uint32_t *value);
    int (*write)(void *context, uint32_t offset, uint32_t value);
    void *context;
};

int spikel_bringup(const struct spikel_bus *bus, uint32_t n, uint32_t max_polls, uint32_t *polls);

const char *spikel_result_name(int result);

#ifdef __cplusplus
}
#endif

#endif
