/* Closed-form filter step of the loop model */

#define PY_SSIZE_T_CLEAN
#include <Python.h>
#include <math.h>

#define MODES 3

typedef struct {
    double rate, i1, i2, i3, drive, r1, r2, r3;
} Term;

static int read_double(PyObject *object, double *value)
{
    *value = PyFloat_AsDouble(object);
    return *value == -1.0 && PyErr_Occurred() ? -1 : 0;
}

static int read_pair(PyObject *pair, const char *name, double *first, double *second)
{
    PyObject *items = PySequence_Fast(pair, name);
    if (items == NULL)
        return -1;
    int status = -1;
    if (PySequence_Fast_GET_SIZE(items) != 2)
        PyErr_Format(PyExc_ValueError, "%s must hold two values", name);
    else if (read_double(PySequence_Fast_GET_ITEM(items, 0), first) == 0
             && read_double(PySequence_Fast_GET_ITEM(items, 1), second) == 0)
        status = 0;
    Py_DECREF(items);
    return status;
}

static PyObject *terms_name;

static int read_terms(PyObject *modes, Term *terms)
{
    PyObject *list = PyObject_GetAttr(modes, terms_name);
    if (list == NULL)
        return -1;
    PyObject *items = PySequence_Fast(list, "modes.terms");
    Py_DECREF(list);
    if (items == NULL)
        return -1;
    int status = -1;
    if (PySequence_Fast_GET_SIZE(items) != MODES) {
        PyErr_Format(PyExc_ValueError, "modes.terms must hold %d modes", MODES);
        goto done;
    }
    for (int mode = 0; mode < MODES; mode++) {
        PyObject *row = PySequence_Fast(PySequence_Fast_GET_ITEM(items, mode), "a mode's terms");
        if (row == NULL)
            goto done;
        double *field = &terms[mode].rate;
        int bad = PySequence_Fast_GET_SIZE(row) != 8;
        if (bad)
            PyErr_SetString(PyExc_ValueError, "a mode's terms must hold 8 values");
        for (int k = 0; k < 8 && !bad; k++)
            bad = read_double(PySequence_Fast_GET_ITEM(row, k), &field[k]);
        Py_DECREF(row);
        if (bad)
            goto done;
    }
    status = 0;
done:
    Py_DECREF(items);
    return status;
}

/* Raise as Python's math module does when a finite argument overflows. */
static int checked(double result, double argument, double *value)
{
    if (isinf(result) && isfinite(argument)) {
        PyErr_SetString(PyExc_OverflowError, "math range error");
        return -1;
    }
    *value = result;
    return 0;
}

/* Each line follows spikel.model.python_propagate operation by operation, so that every value rounds
   as it does there. Keep the two in step. */
static PyObject *propagate(PyObject *module, PyObject *const *arguments, Py_ssize_t count)
{
    (void)module;
    if (count != 7) {
        PyErr_SetString(PyExc_TypeError, "propagate takes modes, state, currents, targets, taus, constant, t");
        return NULL;
    }

    /* read the arguments */
    Term terms[MODES];
    double x1, x2, x3, up, down, up_target, down_target, up_tau, down_tau, constant, t;
    if (read_terms(arguments[0], terms))
        return NULL;
    PyObject *state = PySequence_Fast(arguments[1], "state");
    if (state == NULL)
        return NULL;
    int bad = PySequence_Fast_GET_SIZE(state) != 3;
    if (bad)
        PyErr_SetString(PyExc_ValueError, "state must hold three values");
    else
        bad = read_double(PySequence_Fast_GET_ITEM(state, 0), &x1)
              || read_double(PySequence_Fast_GET_ITEM(state, 1), &x2)
              || read_double(PySequence_Fast_GET_ITEM(state, 2), &x3);
    Py_DECREF(state);
    if (bad || read_pair(arguments[2], "currents", &up, &down)
        || read_pair(arguments[3], "targets", &up_target, &down_target)
        || read_pair(arguments[4], "taus", &up_tau, &down_tau)
        || read_double(arguments[5], &constant) || read_double(arguments[6], &t))
        return NULL;

    /* drive terms and the two decaying currents */
    double c0 = up_target - down_target + constant;
    double cu = up - up_target;
    double cd = down_target - down;
    double up_decay = 0.0, up_rest = 0.0, up_rate = 0.0;
    double down_decay = 0.0, down_rest = 0.0, down_rate = 0.0;
    if (cu != 0.0) {
        if (up_tau == 0.0) {
            PyErr_SetString(PyExc_ZeroDivisionError, "float division by zero");
            return NULL;
        }
        if (checked(exp(-t / up_tau), -t / up_tau, &up_decay))
            return NULL;
        up_rest = up_tau * (1 - up_decay);
        up_rate = 1 / up_tau;
    }
    if (cd != 0.0) {
        if (down_tau == 0.0) {
            PyErr_SetString(PyExc_ZeroDivisionError, "float division by zero");
            return NULL;
        }
        if (checked(exp(-t / down_tau), -t / down_tau, &down_decay))
            return NULL;
        down_rest = down_tau * (1 - down_decay);
        down_rate = 1 / down_tau;
    }

    /* sum each mode's response into the outputs */
    double y1 = -0.0, y2 = -0.0, y3 = -0.0, control_area = -0.0;
    for (int mode = 0; mode < MODES; mode++) {
        const Term *term = &terms[mode];
        double rate = term->rate;
        double start = term->i1 * x1 + term->i2 * x2 + term->i3 * x3;
        double x = rate * t;
        double growth, p1, p2;
        if (x > 1e-12 || x < -1e-12) {
            if (checked(expm1(x), x, &growth))
                return NULL;
            p1 = growth / rate;
        } else {
            growth = x;
            p1 = t;
        }
        growth += 1.0;
        if (-1e-3 < x && x < 1e-3)
            p2 = t * t * (0.5 + x / 6 + x * x / 24 + pow(x, 3) / 120);
        else
            p2 = (p1 - t) / rate;
        double pushed = term->drive * c0;
        double value = growth * start + pushed * p1;
        double total = start * p1 + pushed * p2;
        if (cu != 0.0) {
            double kick = term->drive * cu;
            double sum_rate = rate + up_rate;
            if (-1e-9 < sum_rate * t && sum_rate * t < 1e-9) {
                value += kick * t * growth;
                total += kick * t * t / 2;
            } else {
                value += kick * (growth - up_decay) / sum_rate;
                total += kick * (p1 - up_rest) / sum_rate;
            }
        }
        if (cd != 0.0) {
            double kick = term->drive * cd;
            double sum_rate = rate + down_rate;
            if (-1e-9 < sum_rate * t && sum_rate * t < 1e-9) {
                value += kick * t * growth;
                total += kick * t * t / 2;
            } else {
                value += kick * (growth - down_decay) / sum_rate;
                total += kick * (p1 - down_rest) / sum_rate;
            }
        }
        y1 += term->r1 * value;
        y2 += term->r2 * value;
        y3 += term->r3 * value;
        control_area += term->r3 * total;
    }
    double new_up = cu != 0.0 ? up_target + cu * up_decay : up_target;
    double new_down = cd != 0.0 ? down_target - cd * down_decay : down_target;

    /* ([y1, y2, y3], (up, down), area), as the Python step returns them */
    PyObject *values = Py_BuildValue("[ddd]", y1, y2, y3);
    PyObject *currents = Py_BuildValue("(dd)", new_up, new_down);
    PyObject *area = PyFloat_FromDouble(control_area);
    PyObject *result = values && currents && area ? PyTuple_Pack(3, values, currents, area) : NULL;
    Py_XDECREF(values);
    Py_XDECREF(currents);
    Py_XDECREF(area);
    return result;
}

static PyMethodDef methods[] = {
    {"propagate", (PyCFunction)(void (*)(void))propagate, METH_FASTCALL,
     "Filter state, pump currents and the integral of vctrl after t, in closed form."},
    {NULL, NULL, 0, NULL},
};

static struct PyModuleDef definition = {
    PyModuleDef_HEAD_INIT, "_propagate", "Closed-form filter step of the loop model.", -1, methods,
    NULL, NULL, NULL, NULL,
};

PyMODINIT_FUNC PyInit__propagate(void)
{
    terms_name = PyUnicode_InternFromString("terms");
    return terms_name == NULL ? NULL : PyModule_Create(&definition);
}
