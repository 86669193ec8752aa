/* ---------------------------------------------------------------------------
 * deposit.c: $deposit system task for the reset test
 * ---------------------------------------------------------------------------
 */
#include <vpi_user.h>

/* Writes a 64-bit word into a variable whatever its type, enums included,
 * which a procedural assignment in Icarus refuses without a cast. A net or
 * a variable wider than 64 bits ends the run. */
static PLI_INT32 deposit_calltf(PLI_BYTE8 *data)
{
    vpiHandle   call   = vpi_handle(vpiSysTfCall, NULL);
    vpiHandle   args   = vpi_iterate(vpiArgument, call);
    vpiHandle   target = args ? vpi_scan(args) : NULL;
    vpiHandle   source = target ? vpi_scan(args) : NULL;
    s_vpi_value value;
    PLI_INT32   type;

    (void)data;
    if (source == NULL) {
        vpi_printf("ERROR $deposit needs a variable and a value\n");
        vpi_control(vpiFinish, 1);
        return 0;
    }
    vpi_free_object(args);

    type = vpi_get(vpiType, target);
    if (type == vpiNet || type == vpiNetBit || type == vpiConstant || type == vpiParameter) {
        vpi_printf("ERROR $deposit: %s is not a variable\n", vpi_get_str(vpiFullName, target));
        vpi_control(vpiFinish, 1);
        return 0;
    }
    if (vpi_get(vpiSize, target) > 64) {
        vpi_printf("ERROR $deposit: %s is wider than 64 bits\n", vpi_get_str(vpiFullName, target));
        vpi_control(vpiFinish, 1);
        return 0;
    }

    value.format = vpiVectorVal;
    vpi_get_value(source, &value);
    vpi_put_value(target, &value, NULL, vpiNoDelay);
    return 0;
}

static void register_deposit(void)
{
    s_vpi_systf_data task = {vpiSysTask, 0, "$deposit", deposit_calltf, NULL, NULL, NULL};
    vpi_register_systf(&task);
}

void (*vlog_startup_routines[])(void) = {register_deposit, NULL};
