// Verilated pll_ctrl for the logic bench
#include "Vpll_ctrl.h"
#include "verilated.h"

struct Harness {
    VerilatedContext context;
    Vpll_ctrl *top;
};

enum Port {
    CLK_REF, RST_N, DIV_CLK, VTUNE_LO, VTUNE_HI, ADDR, WDATA, WR,
    RDATA, EN, BANK, HOLD, ICP, TRIM, P, LOCKED, LOL, CAL_FAIL
};

extern "C" {

Harness *harness_new() {
    Harness *harness = new Harness;
    harness->top = new Vpll_ctrl(&harness->context);
    harness->top->rst_n = 1;
    harness->top->eval();
    return harness;
}

void harness_delete(Harness *harness) {
    harness->top->final();
    delete harness->top;
    delete harness;
}

void harness_set(Harness *harness, int port, unsigned value) {
    Vpll_ctrl *top = harness->top;
    switch (port) {
    case CLK_REF: top->clk_ref = value; break;
    case RST_N: top->rst_n = value; break;
    case DIV_CLK: top->div_clk = value; break;
    case VTUNE_LO: top->vtune_lo = value; break;
    case VTUNE_HI: top->vtune_hi = value; break;
    case ADDR: top->addr = value; break;
    case WDATA: top->wdata = value; break;
    case WR: top->wr = value; break;
    default: break;
    }
    top->eval();
}

unsigned harness_get(Harness *harness, int port) {
    Vpll_ctrl *top = harness->top;
    switch (port) {
    case RDATA: return top->rdata;
    case EN: return top->en;
    case BANK: return top->bank;
    case HOLD: return top->hold;
    case ICP: return top->icp;
    case TRIM: return top->trim;
    case P: return top->p;
    case LOCKED: return top->locked;
    case LOL: return top->lol;
    case CAL_FAIL: return top->cal_fail;
    default: return 0xffffffffu;
    }
}

// Pulse div_clk: only its rising edge clocks the logic.
void harness_divided_edge(Harness *harness) {
    harness->top->div_clk = 1;
    harness->top->eval();
    harness->top->div_clk = 0;
    harness->top->eval();
}

}
