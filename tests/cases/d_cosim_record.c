#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stdio.h>
#include <stdlib.h>

#define INPUT_BYTES 40
#define BLOCK_BYTES 104
#define OUTPUTS 8

static void *(*next_realloc)(void *, size_t);
static int found;

// d_cosim keeps its 5 input and 8 output states in one event block that
// grows by realloc from 40 to 104 bytes, and never initialises the outputs'
// part. This prints what that part held and, with COSIM_RECORD set, writes
// ONE/STRONG into each output whose digit is 1 (done, cmp_clk, fast, code4
// to code0).
void *realloc(void *block, size_t size)
{
    size_t old_size = block ? malloc_usable_size(block) : 0;
    void *grown;
    int *state;
    const char *planted;

    if (!next_realloc)
        next_realloc = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
    grown = next_realloc(block, size);
    if (found || !grown || size != BLOCK_BYTES || old_size != INPUT_BYTES)
        return grown;
    found = 1;

    // state and strength of each output
    state = (int *)((char *)grown + INPUT_BYTES);
    fprintf(stderr, "d_cosim record found:");
    for (int i = 0; i < OUTPUTS; i++)
        fprintf(stderr, " %d/%d", state[2 * i], state[2 * i + 1]);
    fprintf(stderr, "\n");

    planted = getenv("COSIM_RECORD");
    if (planted && *planted) {
        for (int i = 0; i < OUTPUTS && planted[i]; i++) {
            if (planted[i] == '1') {
                state[2 * i] = 1;
                state[2 * i + 1] = 0;
            }
        }
        fprintf(stderr, "d_cosim record planted: %s\n", planted);
    }
    return grown;
}
