/* Negotiated-congestion routing core */

#define PY_SSIZE_T_CLEAN
#include <Python.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

/* Outcomes of a negotiation */
#define ROUTED 0
#define STUCK 1
#define UNREACHABLE 2
#define NO_MEMORY 3

typedef struct {
    int *used;          /* elements, joints included */
    int used_count;
    int used_room;
    int *links;         /* node pairs of wire steps */
    int link_count;
    int link_room;
    int laid;
} Route;

typedef struct {
    double f;
    int element;
} Entry;

typedef struct {
    double best;        /* cost from the tree, valid where stamp is the search's */
    int stamp;
    int done;           /* the search's stamp once closed, minus it on a goal */
    int back;
    int back_joint;
} Label;

typedef struct {
    int elements;
    int nets;

    /* Frame tables, copied in */
    int *move_start, *move_node, *move_joint;
    double *move_wire, *move_joint_cost;
    int *closed_start, *closed_list;
    int *always_start, *always_list;
    int *column, *x, *y;
    unsigned char *allowed;         /* net by element */
    int *low, *high;
    double *scale;
    int *terminal_start;            /* per net into terminals */
    int *goal_start;                /* per terminal into goals */
    int *goal_list;
    unsigned char *pin;             /* per terminal */
    double step_cost, cheapest_wire;
    int level_step;

    /* Negotiation state */
    double *history;
    int *count;                     /* element by net: uses on the element or one that clashes with it */
    int *near;                      /* element: nets with a use counted there */
    int *hard;                      /* element: uses of cuts that no net may place beside it */
    Route *routes;
    unsigned char *unsettled;
    int *order;
    double pressure;
    uint64_t random;
    int passes;
    int strict;                     /* search only elements that clash with nothing, at their wire cost */
    double *joint_cost;             /* element: cost of an mcon or gate contact */

    /* Search scratch */
    Label *label;
    int *level;                     /* element: level index, the y over the level step */
    int *stamp, *tree;
    int search_stamp, tree_stamp;
    Entry *heap;
    int heap_room;
    int *path;
    int path_room;

    /* Elements that clash after the last pass */
    int *bad;
    int bad_count;
    int failed_net, failed_element;
} Negotiator;

static void *copy_of(const void *source, size_t bytes)
{
    void *copy = malloc(bytes ? bytes : 1);
    if (copy && bytes)
        memcpy(copy, source, bytes);
    return copy;
}

/* Draw from a splitmix64 sequence */
static uint64_t next_random(uint64_t *state)
{
    uint64_t z = (*state += 0x9E3779B97F4A7C15ULL);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
    return z ^ (z >> 31);
}

static int grow(void **items, int *room, int wanted, size_t size)
{
    if (wanted <= *room)
        return 1;
    int bigger = *room ? *room : 16;
    while (bigger < wanted)
        bigger *= 2;
    void *moved = realloc(*items, (size_t)bigger * size);
    if (!moved)
        return 0;
    *items = moved;
    *room = bigger;
    return 1;
}

void negotiator_free(Negotiator *n)
{
    if (!n)
        return;
    free(n->move_start); free(n->move_node); free(n->move_joint);
    free(n->move_wire); free(n->move_joint_cost);
    free(n->closed_start); free(n->closed_list);
    free(n->always_start); free(n->always_list);
    free(n->column); free(n->x); free(n->y);
    free(n->allowed); free(n->low); free(n->high); free(n->scale);
    free(n->terminal_start); free(n->goal_start); free(n->goal_list); free(n->pin);
    free(n->history); free(n->count); free(n->near); free(n->hard);
    if (n->routes)
        for (int net = 0; net < n->nets; net++) {
            free(n->routes[net].used);
            free(n->routes[net].links);
        }
    free(n->routes); free(n->unsettled); free(n->order);
    free(n->label); free(n->level); free(n->stamp); free(n->tree);
    free(n->heap); free(n->path); free(n->bad); free(n->joint_cost);
    free(n);
}

Negotiator *negotiator_new(int elements, int nets,
                           const int *move_start, const int *move_node, const int *move_joint,
                           const double *move_wire, const double *move_joint_cost,
                           const int *closed_start, const int *closed_list,
                           const int *always_start, const int *always_list,
                           const int *column, const int *x, const int *y,
                           const unsigned char *allowed, const int *low, const int *high, const double *scale,
                           const int *terminal_start, const int *goal_start, const int *goal_list,
                           const unsigned char *pin,
                           double step_cost, double cheapest_wire, int level_step, uint64_t seed)
{
    Negotiator *n = calloc(1, sizeof *n);
    if (!n)
        return NULL;
    size_t e = (size_t)elements;
    int moves = move_start[elements];
    int terminals = terminal_start[nets];
    n->elements = elements;
    n->nets = nets;
    n->move_start = copy_of(move_start, (e + 1) * sizeof(int));
    n->move_node = copy_of(move_node, (size_t)moves * sizeof(int));
    n->move_joint = copy_of(move_joint, (size_t)moves * sizeof(int));
    n->move_wire = copy_of(move_wire, (size_t)moves * sizeof(double));
    n->move_joint_cost = copy_of(move_joint_cost, (size_t)moves * sizeof(double));
    n->closed_start = copy_of(closed_start, (e + 1) * sizeof(int));
    n->closed_list = copy_of(closed_list, (size_t)closed_start[elements] * sizeof(int));
    n->always_start = copy_of(always_start, (e + 1) * sizeof(int));
    n->always_list = copy_of(always_list, (size_t)always_start[elements] * sizeof(int));
    n->column = copy_of(column, e * sizeof(int));
    n->x = copy_of(x, e * sizeof(int));
    n->y = copy_of(y, e * sizeof(int));
    n->allowed = copy_of(allowed, (size_t)nets * e);
    n->low = copy_of(low, (size_t)nets * sizeof(int));
    n->high = copy_of(high, (size_t)nets * sizeof(int));
    n->scale = copy_of(scale, (size_t)nets * sizeof(double));
    n->terminal_start = copy_of(terminal_start, ((size_t)nets + 1) * sizeof(int));
    n->goal_start = copy_of(goal_start, ((size_t)terminals + 1) * sizeof(int));
    n->goal_list = copy_of(goal_list, (size_t)goal_start[terminals] * sizeof(int));
    n->pin = copy_of(pin, (size_t)terminals);
    n->step_cost = step_cost;
    n->cheapest_wire = cheapest_wire;
    n->level_step = level_step;

    n->history = calloc(e ? e : 1, sizeof(double));
    n->count = calloc(e * (size_t)nets + 1, sizeof(int));
    n->near = calloc(e ? e : 1, sizeof(int));
    n->hard = calloc(e ? e : 1, sizeof(int));
    n->routes = calloc((size_t)nets + 1, sizeof(Route));
    n->unsettled = malloc((size_t)nets + 1);
    n->order = malloc(((size_t)nets + 1) * sizeof(int));
    n->label = calloc(e ? e : 1, sizeof(Label));
    n->level = malloc((e ? e : 1) * sizeof(int));
    n->stamp = calloc(e ? e : 1, sizeof(int));
    n->tree = calloc(e ? e : 1, sizeof(int));
    n->bad = malloc((e ? e : 1) * sizeof(int));
    n->joint_cost = calloc(e ? e : 1, sizeof(double));
    n->random = seed;
    for (int net = 0; net < nets; net++) {
        n->unsettled[net] = 1;
        n->order[net] = net;
    }

    int complete = n->move_start && n->move_node && n->move_joint && n->move_wire && n->move_joint_cost
        && n->closed_start && n->closed_list && n->always_start && n->always_list
        && n->column && n->x && n->y && n->allowed && n->low && n->high && n->scale
        && n->terminal_start && n->goal_start && n->goal_list && n->pin
        && n->history && n->count && n->near && n->hard && n->routes && n->unsettled && n->order
        && n->label && n->level && n->stamp && n->tree && n->bad && n->joint_cost;
    if (!complete) {
        negotiator_free(n);
        return NULL;
    }
    for (int i = 0; i < moves; i++)
        if (n->move_joint[i] >= 0)
            n->joint_cost[n->move_joint[i]] = n->move_joint_cost[i];
    for (int element = 0; element < elements; element++)
        n->level[element] = n->y[element] / level_step;
    return n;
}

double *negotiator_history(Negotiator *n) { return n->history; }
double negotiator_pressure(Negotiator *n) { return n->pressure; }
uint64_t negotiator_random(Negotiator *n) { return n->random; }
int negotiator_passes(Negotiator *n) { return n->passes; }
int negotiator_failed_net(Negotiator *n) { return n->failed_net; }
int negotiator_failed_element(Negotiator *n) { return n->failed_element; }

void negotiator_resume(Negotiator *n, double pressure, uint64_t random, int passes)
{
    n->pressure = pressure;
    n->random = random;
    n->passes = passes;
}

static inline int clash(const Negotiator *n, int element, int net)
{
    return n->near[element] - (n->count[(size_t)element * n->nets + net] > 0) + n->hard[element];
}

/* Lay a net's elements into the counts, or lift them with SIGN -1 */
static void occupy(Negotiator *n, int net, int sign)
{
    Route *route = &n->routes[net];
    for (int k = 0; k < route->used_count; k++) {
        int element = route->used[k];
        for (int i = n->closed_start[element]; i < n->closed_start[element + 1]; i++) {
            int other = n->closed_list[i];
            int *count = &n->count[(size_t)other * n->nets + net];
            int before = *count;
            *count += sign;
            if (before == 0 && *count > 0)
                n->near[other]++;
            else if (before > 0 && *count == 0)
                n->near[other]--;
        }
        for (int i = n->always_start[element]; i < n->always_start[element + 1]; i++)
            n->hard[n->always_list[i]] += sign;
    }
    route->laid = sign > 0;
}

static void lift(Negotiator *n, int net)
{
    if (n->routes[net].laid)
        occupy(n, net, -1);
    n->routes[net].used_count = 0;
    n->routes[net].link_count = 0;
}

static int heap_push(Negotiator *n, int *size, double f, int element)
{
    if (!grow((void **)&n->heap, &n->heap_room, *size + 1, sizeof(Entry)))
        return 0;
    Entry *heap = n->heap;
    int at = (*size)++;
    while (at > 0) {
        int parent = (at - 1) / 2;
        if (heap[parent].f < f || (heap[parent].f == f && heap[parent].element <= element))
            break;
        heap[at] = heap[parent];
        at = parent;
    }
    heap[at].f = f;
    heap[at].element = element;
    return 1;
}

static Entry heap_pop(Negotiator *n, int *size)
{
    Entry *heap = n->heap;
    Entry top = heap[0];
    Entry last = heap[--(*size)];
    int at = 0;
    for (;;) {
        int child = 2 * at + 1;
        if (child >= *size)
            break;
        Entry *left = &heap[child], *right = &heap[child + 1];
        if (child + 1 < *size && (right->f < left->f || (right->f == left->f && right->element < left->element)))
            child++;
        if (last.f < heap[child].f || (last.f == heap[child].f && last.element <= heap[child].element))
            break;
        heap[at] = heap[child];
        at = child;
    }
    heap[at] = last;
    return top;
}

/* Find the cheapest path from the tree to any of the terminals FIRST to LAST that
   WANTED marks, by A* over nodes; return the goal reached, -1 where none can be
   reached, or -2 without memory */
static int search(Negotiator *n, int net, int first, int last, const unsigned char *wanted,
                  const int *sources, int source_count)
{
    const unsigned char *allowed = n->allowed + (size_t)net * n->elements;
    int low = n->low[net], high = n->high[net];
    double scale = n->scale[net];
    double cheapest = n->cheapest_wire * scale;
    double step_cost = n->step_cost;
    double pressure = n->pressure;
    int stamp = ++n->search_stamp;

    /* Bound the goals, and mark them; the estimate is the distance to the bounds */
    Label *label = n->label;
    const int *column = n->column, *x = n->x, *y = n->y, *level = n->level;
    int c0 = 0, c1 = -1, x0 = 0, x1 = 0, y0 = 0, y1 = 0, l0 = 0, l1 = 0;
    for (int terminal = first; terminal < last; terminal++) {
        if (!wanted[terminal - first])
            continue;
        for (int k = n->goal_start[terminal]; k < n->goal_start[terminal + 1]; k++) {
            int goal = n->goal_list[k];
            if (c1 < c0) {
                c0 = c1 = column[goal];
                x0 = x1 = x[goal];
                y0 = y1 = y[goal];
                l0 = l1 = level[goal];
            }
            if (column[goal] < c0) c0 = column[goal];
            if (column[goal] > c1) c1 = column[goal];
            if (x[goal] < x0) x0 = x[goal];
            if (x[goal] > x1) x1 = x[goal];
            if (y[goal] < y0) y0 = y[goal];
            if (y[goal] > y1) y1 = y[goal];
            if (level[goal] < l0) l0 = level[goal];
            if (level[goal] > l1) l1 = level[goal];
            label[goal].done = -stamp;
        }
    }

#define STEPS_TO_GOAL(e) (step_cost * ((column[e] < c0 ? c0 - column[e] : (column[e] > c1 ? column[e] - c1 : 0)) \
                                       + (level[e] < l0 ? l0 - level[e] : (level[e] > l1 ? level[e] - l1 : 0))))
#define WIRE_TO_GOAL(e) (cheapest * ((x[e] < x0 ? x0 - x[e] : (x[e] > x1 ? x[e] - x1 : 0)) \
                                     + (y[e] < y0 ? y0 - y[e] : (y[e] > y1 ? y[e] - y1 : 0))))

    int size = 0;
    for (int k = 0; k < source_count; k++) {
        int element = sources[k];
        if (label[element].done == -stamp)
            return element;
        label[element].stamp = stamp;
        label[element].best = 0.0;
        label[element].back = -1;
        if (!heap_push(n, &size, STEPS_TO_GOAL(element) + WIRE_TO_GOAL(element), element))
            return -2;
    }

    while (size > 0) {
        Entry entry = heap_pop(n, &size);
        int element = entry.element;
        if (label[element].done == stamp)
            continue;
        if (label[element].done == -stamp)
            return element;
        label[element].done = stamp;
        double cost = label[element].best;
        for (int i = n->move_start[element]; i < n->move_start[element + 1]; i++) {
            int neighbour = n->move_node[i];
            if (label[neighbour].done == stamp || !allowed[neighbour])
                continue;
            int where = column[neighbour];
            if (where < low || where > high)
                continue;
            double step;
            int joint = n->move_joint[i];
            if (n->strict) {
                if (clash(n, neighbour, net) || (joint >= 0 && (!allowed[joint] || clash(n, joint, net))))
                    continue;
                step = n->move_wire[i] * scale + step_cost;
                if (joint >= 0)
                    step += n->move_joint_cost[i] * scale + step_cost;
            } else {
                step = (n->move_wire[i] * scale + step_cost + n->history[neighbour])
                    * (1.0 + pressure * clash(n, neighbour, net));
                if (joint >= 0) {
                    if (!allowed[joint])
                        continue;
                    step += (n->move_joint_cost[i] * scale + step_cost + n->history[joint])
                        * (1.0 + pressure * clash(n, joint, net));
                }
            }
            double total = cost + step;
            Label *next = &label[neighbour];
            if (next->stamp != stamp || total < next->best) {
                next->stamp = stamp;
                next->best = total;
                next->back = element;
                next->back_joint = joint;
                if (!heap_push(n, &size, total + STEPS_TO_GOAL(neighbour) + WIRE_TO_GOAL(neighbour), neighbour))
                    return -2;
            }
        }
    }
#undef STEPS_TO_GOAL
#undef WIRE_TO_GOAL
    return -1;
}

static int add_used(Negotiator *n, Route *route, int element)
{
    if (n->tree[element] == n->tree_stamp)
        return 1;
    n->tree[element] = n->tree_stamp;
    if (!grow((void **)&route->used, &route->used_room, route->used_count + 1, sizeof(int)))
        return 0;
    route->used[route->used_count++] = element;
    return 1;
}

static int reached(const Negotiator *n, int terminal)
{
    for (int i = n->goal_start[terminal]; i < n->goal_start[terminal + 1]; i++)
        if (n->tree[n->goal_list[i]] == n->tree_stamp)
            return 1;
    return 0;
}

/* Join the tree to the nearest of the marked terminals and add the path; return the
   terminal joined, or a negative outcome */
static int join(Negotiator *n, int net, int first, int last, const unsigned char *wanted)
{
    Route *route = &n->routes[net];

    /* Search from the tree's nodes only, since a joint is no place to start */
    if (!grow((void **)&n->path, &n->path_room, route->used_count, sizeof(int)))
        return -NO_MEMORY;
    int sources = 0;
    for (int k = 0; k < route->used_count; k++)
        if (n->move_start[route->used[k] + 1] > n->move_start[route->used[k]])
            n->path[sources++] = route->used[k];
    int end = search(n, net, first, last, wanted, n->path, sources);
    if (end == -2)
        return -NO_MEMORY;
    if (end == -1) {
        n->failed_net = net;
        for (int terminal = first; terminal < last; terminal++)
            if (wanted[terminal - first]) {
                n->failed_element = n->goal_list[n->goal_start[terminal]];
                break;
            }
        return -UNREACHABLE;
    }

    /* Trace the path back to the tree */
    int element = end;
    while (n->tree[element] != n->tree_stamp) {
        int previous = n->label[element].back, joint = n->label[element].back_joint;
        if (!add_used(n, route, element))
            return -NO_MEMORY;
        if (joint >= 0) {
            if (!add_used(n, route, joint))
                return -NO_MEMORY;
        } else {
            if (!grow((void **)&route->links, &route->link_room, 2 * route->link_count + 2, sizeof(int)))
                return -NO_MEMORY;
            route->links[2 * route->link_count] = previous;
            route->links[2 * route->link_count + 1] = element;
            route->link_count++;
        }
        element = previous;
    }
    for (int terminal = first; terminal < last; terminal++)
        if (wanted[terminal - first] && reached(n, terminal))
            return terminal;
    return -UNREACHABLE;
}

/* Grow one net's tree from its terminal ROOT, joining the nearest terminal still
   apart each time, and its pin last */
static int route_net_from(Negotiator *n, int net, int root)
{
    Route *route = &n->routes[net];
    int first = n->terminal_start[net], last = n->terminal_start[net + 1];
    unsigned char wanted[last - first];
    n->tree_stamp++;
    route->used_count = 0;
    route->link_count = 0;
    for (int i = n->goal_start[root]; i < n->goal_start[root + 1]; i++)
        if (!add_used(n, route, n->goal_list[i]))
            return NO_MEMORY;

    for (int pins = 0; pins < 2; pins++) {
        for (;;) {
            int apart = 0;
            for (int terminal = first; terminal < last; terminal++) {
                wanted[terminal - first] = terminal != root && n->pin[terminal] == pins && !reached(n, terminal);
                apart += wanted[terminal - first];
            }
            if (!apart)
                break;
            int joined = join(n, net, first, last, wanted);
            if (joined < 0)
                return -joined;
            if (!n->pin[joined])
                for (int i = n->goal_start[joined]; i < n->goal_start[joined + 1]; i++)
                    if (!add_used(n, route, n->goal_list[i]))
                        return NO_MEMORY;
        }
    }
    return ROUTED;
}

static int route_net(Negotiator *n, int net)
{
    return route_net_from(n, net, n->terminal_start[net]);
}

/* Find the elements in use that clash, and mark the nets on them unsettled */
static int find_clashes(Negotiator *n)
{
    n->bad_count = 0;
    n->search_stamp++;
    for (int net = 0; net < n->nets; net++) {
        Route *route = &n->routes[net];
        n->unsettled[net] = !route->laid;
        for (int k = 0; k < route->used_count; k++) {
            int element = route->used[k];
            if (!clash(n, element, net))
                continue;
            n->unsettled[net] = 1;
            if (n->stamp[element] != n->search_stamp) {
                n->stamp[element] = n->search_stamp;
                n->bad[n->bad_count++] = element;
            }
        }
    }
    return n->bad_count;
}

/* Lay a route given from outside, as a negotiation taken up from another frame */
int negotiator_lay(Negotiator *n, int net, const int *used, int used_count, const int *links, int link_count)
{
    Route *route = &n->routes[net];
    lift(n, net);
    if (!grow((void **)&route->used, &route->used_room, used_count, sizeof(int))
        || !grow((void **)&route->links, &route->link_room, 2 * link_count, sizeof(int)))
        return NO_MEMORY;
    memcpy(route->used, used, (size_t)used_count * sizeof(int));
    memcpy(route->links, links, 2 * (size_t)link_count * sizeof(int));
    route->used_count = used_count;
    route->link_count = link_count;
    occupy(n, net, 1);
    return ROUTED;
}

int negotiator_refresh(Negotiator *n) { return find_clashes(n); }
int negotiator_laid(Negotiator *n, int net) { return n->routes[net].laid; }
int negotiator_used_count(Negotiator *n, int net) { return n->routes[net].used_count; }
int negotiator_link_count(Negotiator *n, int net) { return n->routes[net].link_count; }
void negotiator_route(Negotiator *n, int net, int *used, int *links)
{
    Route *route = &n->routes[net];
    memcpy(used, route->used, (size_t)route->used_count * sizeof(int));
    memcpy(links, route->links, 2 * (size_t)route->link_count * sizeof(int));
}

/* Return the wire, mcon and gate-contact cost of a net's route */
static double route_cost(const Negotiator *n, int net)
{
    const Route *route = &n->routes[net];
    double scale = n->scale[net], total = 0.0;
    for (int k = 0; k < route->link_count; k++) {
        int a = route->links[2 * k], b = route->links[2 * k + 1];
        for (int i = n->move_start[a]; i < n->move_start[a + 1]; i++)
            if (n->move_node[i] == b && n->move_joint[i] < 0) {
                total += n->move_wire[i] * scale + n->step_cost;
                break;
            }
    }
    for (int k = 0; k < route->used_count; k++)
        if (n->joint_cost[route->used[k]] > 0.0)
            total += n->joint_cost[route->used[k]] * scale + n->step_cost;
    return total;
}

/* Return the wire, mcon and gate-contact cost of every laid route */
double negotiator_cost(Negotiator *n)
{
    double total = 0.0;
    for (int net = 0; net < n->nets; net++)
        if (n->routes[net].laid)
            total += route_cost(n, net);
    return total;
}

static int copy_route(Route *to, const Route *from)
{
    if (!grow((void **)&to->used, &to->used_room, from->used_count, sizeof(int))
        || !grow((void **)&to->links, &to->link_room, 2 * from->link_count, sizeof(int)))
        return 0;
    memcpy(to->used, from->used, (size_t)from->used_count * sizeof(int));
    memcpy(to->links, from->links, 2 * (size_t)from->link_count * sizeof(int));
    to->used_count = from->used_count;
    to->link_count = from->link_count;
    return 1;
}

/* Shorten a legal routing: route each net again around all others at its wire cost
   alone, and keep the new route where it is cheaper and clashes with nothing;
   return the number of routes shortened, or -1 without memory */
int negotiator_polish(Negotiator *n, int rounds)
{
    Route saved = {0}, best = {0};
    int shortened = 0, failed = 0;
    n->strict = 1;
    for (int round = 0; round < rounds && !failed; round++) {
        int changed = 0;
        for (int net = 0; net < n->nets && !failed; net++) {
            Route *route = &n->routes[net];
            double lowest = route_cost(n, net);
            int improved = 0;
            if (!copy_route(&saved, route) || !copy_route(&best, route)) {
                failed = 1;
                break;
            }
            lift(n, net);

            /* Try each terminal but the pin as the root of the tree */
            for (int root = n->terminal_start[net]; root < n->terminal_start[net + 1] && !failed; root++) {
                if (n->pin[root])
                    continue;
                int outcome = route_net_from(n, net, root);
                if (outcome == NO_MEMORY) {
                    failed = 1;
                    break;
                }
                if (outcome != ROUTED)
                    continue;
                occupy(n, net, 1);
                double cost = route_cost(n, net);
                int clean = 1;
                for (int k = 0; k < route->used_count && clean; k++)
                    clean = !clash(n, route->used[k], net);
                if (clean && cost < lowest - 1e-9) {
                    lowest = cost;
                    improved = 1;
                    if (!copy_route(&best, route))
                        failed = 1;
                }
                lift(n, net);
            }
            if (!copy_route(route, improved ? &best : &saved))
                failed = 1;
            occupy(n, net, 1);
            changed += improved;
        }
        shortened += changed;
        if (!changed)
            break;
    }
    n->strict = 0;
    free(saved.used);
    free(saved.links);
    free(best.used);
    free(best.links);
    return failed ? -1 : shortened;
}

/* Route the unsettled nets, pricing clashes higher each pass, until no element clashes;
   FEWEST and STALE report the least clash count and the passes since it */
int negotiator_run(Negotiator *n, int passes, int patience, double growth, double most_pressure,
                   double history_step, int *number, int *fewest, int *stale)
{
    *fewest = -1;
    *stale = 0;
    for (*number = 1; *number <= passes; (*number)++) {
        if (n->passes)
            for (int k = n->nets - 1; k > 0; k--) {
                int other = (int)(next_random(&n->random) % (uint64_t)(k + 1));
                int swap = n->order[k];
                n->order[k] = n->order[other];
                n->order[other] = swap;
            }
        n->passes++;
        for (int k = 0; k < n->nets; k++) {
            int net = n->order[k];
            if (!n->unsettled[net])
                continue;
            lift(n, net);
            int outcome = route_net(n, net);
            if (outcome != ROUTED)
                return outcome;
            occupy(n, net, 1);
        }
        int bad = find_clashes(n);
        if (!bad)
            return ROUTED;
        for (int k = 0; k < bad; k++)
            n->history[n->bad[k]] += history_step;
        n->pressure = n->pressure * growth < most_pressure ? n->pressure * growth : most_pressure;
        if (*fewest < 0 || bad < *fewest) {
            *fewest = bad;
            *stale = 0;
        } else if (++*stale >= patience) {
            return STUCK;
        }
    }
    (*number)--;
    return STUCK;
}

/* Load as a module too, so that the package finds this library where pip built it */
static struct PyModuleDef module = {
    PyModuleDef_HEAD_INIT, "_negotiate", "Negotiated-congestion routing core, called through ctypes", -1, NULL,
};

PyMODINIT_FUNC PyInit__negotiate(void)
{
    return PyModule_Create(&module);
}
