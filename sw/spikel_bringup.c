/* Spikel bring-up routine */

#include "spikel_bringup.h"

#include <stddef.h>

static uint32_t state_of(uint32_t status)
{
    return (status & SPIKEL_STATUS_STATE_MASK) >> SPIKEL_STATUS_STATE_SHIFT;
}

int spikel_bringup(const struct spikel_bus *bus, uint32_t n, uint32_t max_polls, uint32_t *polls)
{
    uint32_t status = 0;
    uint32_t value = 0;
    uint32_t count;

    if (polls != NULL)
        *polls = 0;
    if (bus == NULL || bus->read == NULL || bus->write == NULL)
        return SPIKEL_ERROR_ARGUMENT;

    /* soft reset */
    if (bus->write(bus->context, SPIKEL_CTRL, SPIKEL_CTRL_SOFT_RESET) != 0)
        return SPIKEL_ERROR_BUS;

    /* Wait for the reset to show in STATUS. A start that reaches the ref domain in the same word as
       the soft reset is ignored, so the wait also keeps the two apart. */
    for (count = 0; count < SPIKEL_RESET_POLLS; count++) {
        if (bus->read(bus->context, SPIKEL_STATUS, &status) != 0)
            return SPIKEL_ERROR_BUS;
    }
    if (state_of(status) != SPIKEL_STATE_OFF ||
        (status & (SPIKEL_STATUS_LOCKED | SPIKEL_STATUS_CAL_DONE | SPIKEL_STATUS_CAL_FAIL)) != 0)
        return SPIKEL_ERROR_RESET;

    /* program N, which also sets the pump code */
    if (bus->write(bus->context, SPIKEL_CONFIG, n) != 0)
        return SPIKEL_ERROR_N_REFUSED;
    if (bus->read(bus->context, SPIKEL_CONFIG, &value) != 0)
        return SPIKEL_ERROR_BUS;
    if (value != n)
        return SPIKEL_ERROR_N_REFUSED;

    /* band search and tracking */
    if (bus->write(bus->context, SPIKEL_CTRL,
                   SPIKEL_CTRL_ENABLE | SPIKEL_CTRL_START | SPIKEL_CTRL_TRACK_EN) != 0)
        return SPIKEL_ERROR_BUS;

    /* poll for lock */
    for (count = 1; count <= max_polls; count++) {
        if (polls != NULL)
            *polls = count;
        if (bus->read(bus->context, SPIKEL_STATUS, &status) != 0)
            return SPIKEL_ERROR_BUS;
        if (status & SPIKEL_STATUS_CAL_FAIL)
            return SPIKEL_ERROR_CAL_FAIL;
        if (status & SPIKEL_STATUS_LOCKED)
            return SPIKEL_OK;
    }
    return SPIKEL_ERROR_TIMEOUT;
}

const char *spikel_result_name(int result)
{
    switch (result) {
    case SPIKEL_OK:
        return "ok";
    case SPIKEL_ERROR_ARGUMENT:
        return "argument";
    case SPIKEL_ERROR_BUS:
        return "bus error";
    case SPIKEL_ERROR_N_REFUSED:
        return "N refused";
    case SPIKEL_ERROR_RESET:
        return "reset not seen";
    case SPIKEL_ERROR_CAL_FAIL:
        return "calibration failed";
    case SPIKEL_ERROR_TIMEOUT:
        return "time-out";
    default:
        return "unknown";
    }
}
