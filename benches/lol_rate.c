#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>

/* sign statistics of the locked loop at typical, for the loss-of-lock thresholds
   usage: lol_rate [cycles [drift in Hz a second]] */

static uint64_t state = 0x9E3779B97F4A7C15ull;

static double uniform(void)
{
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return ((state >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

static double gauss(void)
{
    static int have = 0;
    static double spare;
    if (have) {
        have = 0;
        return spare;
    }
    double u = uniform(), v = uniform();
    double r = sqrt(-2.0 * log(u));
    spare = r * sin(2.0 * M_PI * v);
    have = 1;
    return r * cos(2.0 * M_PI * v);
}

#define RUN_MAX 512
#define SUM_MAX 1025
#define NW 4

int main(int argc, char **argv)
{
    double cycles = argc > 1 ? atof(argv[1]) : 1e8;
    double drift = argc > 2 ? atof(argv[2]) : 0.0;
    double t_ref = 10e-9, f0 = 2.875e9, step = 36.2e3;
    double beta = 3.75, ki = 3.75 / 64.0, a = 0.5;
    double sigma_det = 3e-12;                 /* detector input noise, rms */
    double l1m = pow(10.0, -92.0 / 10.0);     /* white FM, L(1 MHz) */
    double c = l1m * 1e12 / (f0 * f0);
    double sigma_walk = sqrt(c * t_ref);      /* DCO time walk a reference cycle */
    static double runs[RUN_MAX + 1];
    static double sums[NW][SUM_MAX + 1];
    static const int window[NW] = {128, 256, 512, 1024};
    int sum[NW] = {0}, n[NW] = {0};
    double windows[NW] = {0};
    double x = 0.0, integ = 0.0, y = 0.0, fine_prev = 0.0, f_err = 0.0;
    int e_prev = 0, run = 0;

    for (double k = 0; k < cycles; k++) {
        int e = (x + sigma_det * gauss() < 0.0) ? -1 : 1;
        integ += ki * e;
        double u = beta * e + integ;
        y += a * (u - y);
        double fine = floor(y + 0.5);
        /* the code taken 5 ns into the period: half the period at the old code */
        double df = step * 0.5 * (fine + fine_prev);
        f_err += drift * t_ref;
        x -= (df - f_err) / f0 * t_ref;
        x += sigma_walk * gauss();
        fine_prev = fine;

        if (e == e_prev) run++;
        else {
            if (run > 0) runs[run > RUN_MAX ? RUN_MAX : run] += 1.0;
            run = 1;
        }
        e_prev = e;
        for (int w = 0; w < NW; w++) {
            sum[w] += e;
            if (++n[w] == window[w]) {
                int s = abs(sum[w]);
                sums[w][s > SUM_MAX ? SUM_MAX : s] += 1.0;
                windows[w] += 1.0;
                sum[w] = 0;
                n[w] = 0;
            }
        }
    }

    printf("cycles = %.0f\ndrift_hz_per_s = %.3g\nsigma_walk_ps = %.3f\n", cycles, drift, sigma_walk * 1e12);
    double tail = 0.0;
    for (int l = RUN_MAX; l >= 1; l--) {
        tail += runs[l];
        if (runs[l] > 0 || (l <= 64 && l % 4 == 0))
            printf("run >= %3d: %.0f  (%.3g a cycle)\n", l, tail, tail / cycles);
    }
    for (int w = 0; w < NW; w++) {
        double var = 0.0;
        tail = 0.0;
        for (int s = 0; s <= SUM_MAX; s++) var += sums[w][s] * s * s;
        printf("sum over %d: rms %.2f\n", window[w], sqrt(var / windows[w]));
        for (int s = SUM_MAX; s >= 0; s--) {
            tail += sums[w][s];
            if (sums[w][s] > 0 && s % 4 == 0)
                printf("|sum %d| >= %4d: %.0f  (%.3g a window)\n", window[w], s, tail, tail / windows[w]);
        }
    }
    return 0;
}
