# BRING-UP LIBRARY

SW_CC := gcc
SW_CFLAGS := -std=c99 -O2 -Wall -Wextra -Werror -fPIC

.PHONY: sw
sw: build/sw/libsinquad.so build/sw/libsinquad.a

build/sw/sinquad.o: sw/sinquad.c sw/sinquad.h
	@mkdir -p build/sw
	$(SW_CC) $(SW_CFLAGS) -c -o $@ $<

build/sw/libsinquad.so: build/sw/sinquad.o
	$(SW_CC) -shared -o $@ $<

build/sw/libsinquad.a: build/sw/sinquad.o
	rm -f $@
	ar rcs $@ $<
